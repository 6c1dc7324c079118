import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gen_segment_budget as generator  # noqa: E402
import segment_budget_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.71
RAMP = 40e-12
SAMPLE = 2e-12

# stage delays in ps: turn NAND, return NAND, first inverter, second inverter
RISE = [36.0, 58.0, 76.0, 70.0]
FALL = [52.0, 39.0, 92.0, 60.0]
NAMES = measure.STAGES


def build_waves(rise=RISE, fall=FALL, cycles=generator.CYCLES, senses=measure.SENSE, late=None,
                late_fall=None):
    """Piecewise-linear waves of the five nodes, each stage delayed by its own figure.

    late adds (cycle, stage index, ps) to one stage in one rising cycle, late_fall in one falling
    cycle."""
    time = np.arange(0, generator.START + generator.CYCLES * generator.PERIOD, SAMPLE)
    waves = []
    for node, sense in enumerate(senses):
        knots_time, knots_value = [0.0], [0.0 if sense > 0 else VDD]
        for cycle in range(cycles):
            for rising, stages in ((True, rise), (False, fall)):
                start = generator.START + cycle * generator.PERIOD + (0 if rising else generator.PERIOD / 2)
                delays = list(stages)
                if late and rising and late[0] == cycle:
                    delays[late[1]] += late[2]
                if late_fall and not rising and late_fall[0] == cycle:
                    delays[late_fall[1]] += late_fall[2]
                centre = start + RAMP + sum(delays[:node]) * 1e-12
                high = rising == (sense > 0)
                knots_time += [centre - RAMP / 2, centre + RAMP / 2]
                knots_value += [0.0, VDD] if high else [VDD, 0.0]
        knots_time.append(time[-1] + 1e-9)
        knots_value.append(knots_value[-1])
        waves.append(np.interp(time, knots_time, knots_value))
    return time, np.array(waves)


def write_waves(path, time, waves):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(generator.NODES) + "\n")
        for index, moment in enumerate(time):
            handle.write(f"{moment:.9e} " + " ".join(f"{wave[index]:.6e}" for wave in waves) + "\n")


def test_known_stages(tmp_path):
    path = tmp_path / generator.WAVES
    write_waves(path, *build_waves())
    result = measure.figures(*measure.read_waves(path), VDD)
    for name, rise, fall in zip(NAMES, RISE, FALL):
        assert result[f"rise_{name}_ps"] == pytest.approx(rise, abs=0.01)
        assert result[f"fall_{name}_ps"] == pytest.approx(fall, abs=0.01)
    assert result["rise_segment_ps"] == pytest.approx(sum(RISE), abs=0.01)
    assert result["fall_segment_ps"] == pytest.approx(sum(FALL), abs=0.01)
    assert result["segment_spread_ps"] == pytest.approx(0, abs=0.01)


def test_rising_and_falling_not_swapped():
    first = measure.figures(*build_waves(RISE, FALL), VDD)
    second = measure.figures(*build_waves(FALL, RISE), VDD)
    for name, rise, fall in zip(NAMES, RISE, FALL):
        assert first[f"rise_{name}_ps"] == pytest.approx(rise, abs=0.01)
        assert second[f"rise_{name}_ps"] == pytest.approx(fall, abs=0.01)
        assert second[f"fall_{name}_ps"] == pytest.approx(rise, abs=0.01)


def test_first_cycle_not_timed():
    result = measure.figures(*build_waves(late=(0, 3, 30.0)), VDD)
    assert result["rise_second_inverter_ps"] == pytest.approx(RISE[3], abs=0.01)
    assert result["segment_spread_ps"] == pytest.approx(0, abs=0.01)


def test_one_late_cycle_in_mean_and_spread():
    result = measure.figures(*build_waves(late=(2, 1, 3.0)), VDD)
    assert result["rise_return_nand_ps"] == pytest.approx(RISE[1] + 1.0, abs=0.01)
    assert result["rise_first_inverter_ps"] == pytest.approx(RISE[2], abs=0.01)
    assert result["rise_segment_ps"] == pytest.approx(sum(RISE) + 1.0, abs=0.01)
    assert result["segment_spread_ps"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("rise_ps, fall_ps", [(3.0, 5.0), (5.0, 3.0)])
def test_spread_is_the_larger_of_both_edges(rise_ps, fall_ps):
    result = measure.figures(*build_waves(late=(2, 1, rise_ps), late_fall=(1, 2, fall_ps)), VDD)
    assert result["segment_spread_ps"] == pytest.approx(max(rise_ps, fall_ps), abs=0.01)
    assert result["fall_first_inverter_ps"] == pytest.approx(FALL[2] + fall_ps / 3, abs=0.01)


def test_turn_node_of_wrong_sense_fails():
    senses = list(measure.SENSE)
    senses[1] = 1
    with pytest.raises(measure.MeasureError, match="turn"):
        measure.figures(*build_waves(senses=senses), VDD)


def test_missing_cycle_fails():
    with pytest.raises(measure.MeasureError, match="L0 has 3 rising"):
        measure.figures(*build_waves(cycles=generator.CYCLES - 1), VDD)


def test_missing_last_edge_fails(tmp_path):
    time, waves = build_waves()
    keep = time < generator.START + (generator.CYCLES - 0.5) * generator.PERIOD + 100e-12
    with pytest.raises(measure.MeasureError, match="xseg.ret0"):
        measure.figures(time[keep], waves[:, keep], VDD)


@pytest.mark.parametrize("case", ["segment_waves_garbled.txt", "segment_waves_nan.txt",
                                  "segment_waves_short_row.txt", "segment_waves_no_l1.txt",
                                  "segment_waves_backwards.txt"])
def test_garbled_file_fails(case):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(CASES / case)


def test_one_edge_file_fails():
    with pytest.raises(measure.MeasureError, match="L0 has 1 rising and 0 falling"):
        measure.figures(*measure.read_waves(CASES / "segment_waves_one_edge.txt"), VDD)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / generator.WAVES, *build_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert measure.main() == 0
    assert f"rise_segment_ps = {sum(RISE):.2f}" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert measure.main() != 0
    assert "=" not in capsys.readouterr().out


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main() != 0


# Decks

@pytest.mark.parametrize("variant", list(generator.VARIANTS))
def test_committed_deck_is_generated(variant):
    assert generator.deck_path(variant).read_text() == generator.deck(variant)


@pytest.mark.parametrize("variant", list(generator.VARIANTS))
def test_deck_numerics(variant):
    text = generator.deck(variant)
    assert ".option method=trap trtol=1 reltol=1e-4" in text
    assert "tran 1p 6.5e-09 0 5p" in text


def test_variants_drop_only_their_part():
    units = [generator.deck(variant).count(" fine_unit\n") for variant in ("", "nobank", "nowire")]
    assert units == [0, 0, generator.FINE_BITS]
    assert "Cwire node vss 20f" in generator.deck("nobank")
    assert "Cwire_inner inner vss 5f" in generator.deck("nobank")
    assert "Cwire node vss" not in generator.deck("nowire")
    assert "Cwire_inner inner vss 5f" in generator.deck("nowire")


def test_changed_bank_stops_the_generator():
    text = (ROOT / "spice" / "fine_bank.spice").read_text()
    with pytest.raises(ValueError, match="fine_unit lines"):
        generator.bank_variant("nobank", text.replace("X126 node f126 fb126 vdd vss fine_unit\n", ""))
    with pytest.raises(ValueError, match="Cwire"):
        generator.bank_variant("nowire", text.replace("Cwire node vss 20f", "Cwire node vss 11f\nCwire node vss 11f"))


@pytest.mark.parametrize("variant", list(generator.VARIANTS))
def test_deck_holds_coarse_and_fine_zero(variant):
    # the drivers take the controller's levels, so every code input sits low
    lines = generator.deck(variant).splitlines()
    drivers = [line.split() for line in lines if line.endswith(" code_driver")]
    assert len(drivers) == generator.FINE_BITS + generator.COARSE_BITS
    assert {driver[1] for driver in drivers} == {"code_low"}
    assert "Vcode_low code_low 0 0" in lines
