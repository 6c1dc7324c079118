"""Every fine step of the line from the four run folders of make line-sweep."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import line_deck  # noqa: E402

STEP = re.compile(r"^fine step (\d+) to (\d+): rising (\S+) ps, falling (\S+) ps$")
DELAY = re.compile(r"^fine (\d+): rising (\S+) ps, falling (\S+) ps$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PHASES = ("high_time_min_pct", "low_time_min_pct")
TOP_CODE = line_deck.FINE_CODES - 1


class CollectError(Exception):
    pass


def value(text, where):
    try:
        return float(text)
    except ValueError:
        raise CollectError(f"{where}: '{text}' is not a number") from None


def post_log(folder):
    found = sorted(Path(folder).glob("spec/line_sweep_*/*/post.log"))
    if len(found) != 1:
        raise CollectError(f"{folder}: {len(found)} sweep post logs, expected 1")
    return found[0]


def read_log(path):
    """Steps, delays and figures that line_measure.py printed into one run's log."""
    steps, delays, figures = {}, {}, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}:{number}"
        line = line.strip()
        if match := STEP.match(line):
            code = int(match[1])
            if int(match[2]) != code + 1:
                raise CollectError(f"{where}: a step that is not a single code")
            steps[code] = (value(match[3], where), value(match[4], where))
        elif match := DELAY.match(line):
            delays[int(match[1])] = (value(match[2], where), value(match[3], where))
        elif match := FIGURE.match(line):
            figures[match[1]] = value(match[2], where)
    for name in PHASES + ("fine_sweep_coarse_code",):
        if name not in figures:
            raise CollectError(f"{path}: no {name}")
    return steps, delays, figures


def collect(folders):
    steps, delays, phases, coarse = {}, {}, {name: [] for name in PHASES}, set()
    for folder in folders:
        if not Path(folder).is_dir():
            raise CollectError(f"no run folder {folder}")
        deck_steps, deck_delays, figures = read_log(post_log(folder))
        steps.update(deck_steps)
        delays.update(deck_delays)
        coarse.add(figures["fine_sweep_coarse_code"])
        for name in PHASES:
            phases[name].append(figures[name])
    missing = [code for code in range(TOP_CODE) if code not in steps]
    if missing:
        raise CollectError(f"no step from fine {', '.join(str(code) for code in missing)}")
    if len(coarse) != 1:
        raise CollectError("the decks ran at different coarse codes")
    period = line_deck.PERIOD * 1e12
    if not delays[0][0] < period < delays[TOP_CODE][0]:
        raise CollectError(f"the fine range does not span the {period:.0f} ps period")
    worst = [step for pair in steps.values() for step in pair]
    figures = {
        "fine_step_max_ps": max(worst),
        "fine_step_min_ps": min(worst),
        "high_time_min_pct": min(phases["high_time_min_pct"]),
        "low_time_min_pct": min(phases["low_time_min_pct"]),
    }
    figures["phase_min_pct"] = min(figures["high_time_min_pct"], figures["low_time_min_pct"])
    return steps, figures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != len(line_deck.SWEEP_DECKS):
        print(f"usage: line_sweep_collect.py RUN_FOLDER x{len(line_deck.SWEEP_DECKS)}", file=sys.stderr)
        return 2
    try:
        steps, figures = collect(arguments)
    except (CollectError, OSError) as error:
        print(f"line sweep: {error}", file=sys.stderr)
        return 1
    for code in sorted(steps):
        rise, fall = steps[code]
        print(f"fine step {code} to {code + 1}: rising {rise:.3f} ps, falling {fall:.3f} ps")
    for name, figure in figures.items():
        print(f"{name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
