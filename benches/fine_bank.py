"""fine_bank bench: the steps and the balance of one segment at coarse 0, deck written at run time."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fine_bank_measure  # noqa: E402
import gen_fine_bank  # noqa: E402
import line  # noqa: E402
import quarter_reduce  # noqa: E402
import run_cost  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NAME = "fine_bank"


def run(merged=True):
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise line.BenchError(f"{', '.join(missing)} not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    (run_dir / ".spiceinit").write_text(line.SPICEINIT)
    plan = gen_fine_bank.Plan(NAME)
    includes = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    try:
        text = gen_fine_bank.deck(plan, merged, root=ROOT, includes=includes)
    except quarter_reduce.ReduceError as error:
        raise line.BenchError(f"cannot merge the bank: {error}") from None

    cpu, peak = line.simulate(run_dir, NAME, text)
    result, rise, fall = fine_bank_measure.figures(
        fine_bank_measure.read_waves(run_dir / gen_fine_bank.WAVES, plan), plan)

    for coarse, fine in sorted(rise):
        print(f"coarse {coarse} fine {fine}: rising {rise[(coarse, fine)] * 1e12:.2f} ps, "
              f"falling {fall[(coarse, fine)] * 1e12:.2f} ps, "
              f"falling less rising {(fall[(coarse, fine)] - rise[(coarse, fine)]) * 1e12:.2f} ps")
    print(f"{NAME}: {cpu:.1f} CPU s, {peak:.0f} MB peak")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


def main(arguments=None):
    return line.command(NAME, run, arguments)


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        run_cost.record_command_cost()
