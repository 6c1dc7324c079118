import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "loop.py"


def run_bench(tmp_path, arguments, **overrides):
    environment = {
        "PATH": "/usr/bin:/bin",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "loop_cells_partial.spice"),
        "SIGNOFF_CORNER": "tt_027C_1v80",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_FREF_MHZ": "800.0",
    }
    environment.update(overrides)
    environment = {name: value for name, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, str(BENCH), *arguments], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_missing_cells_fail(tmp_path):
    result = run_bench(tmp_path, ["--calibrate", "0,70"])
    assert result.returncode != 0
    assert "div8" in result.stderr and "sky130_fd_sc_hd__and2_1" in result.stderr
    assert " = " not in result.stdout


def test_missing_environment_fails(tmp_path):
    result = run_bench(tmp_path, ["--calibrate", "0,70"], SIGNOFF_HEADER=None)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_garbled_code_fails(tmp_path):
    result = run_bench(tmp_path, ["--calibrate", "0;70"])
    assert result.returncode != 0
    assert "COARSE,FINE" in result.stderr


def test_unknown_frequency_fails(tmp_path):
    result = run_bench(tmp_path, [], SIGNOFF_FREF_MHZ="700")
    assert result.returncode != 0
    assert "no preset" in result.stderr
    assert " = " not in result.stdout


def load_presets():
    sys.path.insert(0, str(BENCH.parent))
    import loop
    return loop.PRESETS, loop.COARSE_BITS, loop.FINE_BITS


def test_every_corner_has_presets():
    limits = tomllib.loads((ROOT / "signoff" / "bhitti_line.limits.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    assert len(corners) == 3
    presets, coarse_bits, fine_bits = load_presets()
    for corner in corners:
        for fref_mhz in (667, 800):
            coarse, fine = presets[(corner, fref_mhz)]
            assert 0 <= coarse <= coarse_bits
            # the verify trials go 8 codes either side of the preset
            assert 8 <= fine <= fine_bits - 8


def test_slow_corner_presets_are_at_coarse_zero():
    presets, _, _ = load_presets()
    assert presets[("ss_125C_1v71", 800)][0] == 0
    assert presets[("ss_125C_1v71", 800)][1] < presets[("ss_125C_1v71", 667)][1]


def test_two_run_form_checks_the_cells_first(tmp_path):
    result = run_bench(tmp_path, [], SIGNOFF_CORNER="ss_125C_1v71")
    assert result.returncode != 0
    assert "div8" in result.stderr
    assert " = " not in result.stdout
    assert not (tmp_path / "model_settle").exists()


@pytest.mark.parametrize("decision, fine", [(1, 31), (0, 29)])
def test_start_in_lock_moves_once_toward_the_decision(tmp_path, decision, fine):
    sys.path.insert(0, str(BENCH.parent))
    import loop
    import loop_measure
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    binary = tmp_path / "start.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "loop_start_tb", f"-Ploop_start_tb.Decision={decision}",
                    f"-Ploop_start_tb.ResetPs={loop.START_RESET_PS}",
                    "-o", str(binary), *sources, str(BENCH.parent / "loop_ctrl_wrap.sv"),
                    str(CASES / "loop_start_tb.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", str(binary)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and "ERROR" not in result.stdout

    preset, release, _, cycles, moves = loop_measure.read_trace(tmp_path / "loop_trace.txt", with_moves=True)
    assert preset == (1, 30)
    # lock from the first edge, and no move there
    assert cycles[0]["lock"] == "1" and cycles[0]["state"] == 3
    assert moves[0]["fine"] == 30
    vote = loop_measure.start_vote(cycles, moves, release)
    assert vote["before"] == (1, 30) and vote["after"] == (1, fine)
    assert vote["lock_after"] == "1" and vote["out_of_range"] == "0"
    # the vote is spent, so the next edge moves nothing
    assert cycles[2]["fine"] == fine and moves[2]["fine"] == fine


def subckt_ports(path, name):
    text = (ROOT / path).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    return match.group(1).split()


def core_instance(template, core_codes):
    text = (ROOT / "benches" / template).read_text().replace("\n+", " ")
    match = re.search(r"^Xcore\s+(.*)\s+dll_core$", text, re.MULTILINE)
    return match.group(1).replace("${core_codes}", " ".join(core_codes)).split()


@pytest.mark.parametrize("template", ["loop_tb.sp", "loop_preset.sp"])
def test_core_instance_follows_the_core_ports(template):
    sys.path.insert(0, str(BENCH.parent))
    import loop
    ports = subckt_ports("spice/dll_core.spice", "dll_core")
    assert ports[5:8] == ["gate_run", "gate_trial", "step_rst_n"]
    assert core_instance(template, loop.core_codes()) == ports[:-2] + ["vpwr", "0"]


def test_controller_drives_the_core_without_inversion():
    sys.path.insert(0, str(BENCH.parent))
    import loop
    logic_nodes, analog_nodes, outputs = loop.controller_nodes()
    assert not any(name.startswith("~") for name in outputs)
    assert set(logic_nodes) <= set(outputs)
    assert set(analog_nodes) <= set(subckt_ports("spice/dll_core.spice", "dll_core"))
    assert [name.removeprefix("logic_") for name in logic_nodes] == analog_nodes

    # wrapper order: coarse_therm[14:0], the spare bit over fine 126 to 0, then the gate,
    # step and status bits
    assert len(outputs) == 15 + 128 + 6
    assert outputs[0] == "logic_coarse14" and outputs[14] == "logic_coarse0"
    assert outputs[15:17] == ["logic_fine_spare", "logic_fine126"] and outputs[142] == "logic_fine0"
    assert outputs[143:] == ["logic_gate_run", "logic_gate_trial", "logic_step_rst_n", "logic_lock",
                             "logic_out_of_range", "logic_finished"]


def test_preset_codes_are_the_controller_levels():
    sys.path.insert(0, str(BENCH.parent))
    import loop
    sources = loop.code_sources([(1, 2), (0, 0)], 6e-9, 1.8)
    assert len(sources) == 15 + 127
    # coarse 1 then 0: bit 0 high in the first slot only, bit 1 low throughout
    assert sources[0] == "Vcoarse0 coarse0 0 pwl(0 1.8 6e-09 1.8 6.06e-09 0)"
    assert sources[1] == "Vcoarse1 coarse1 0 pwl(0 0)"
    assert sources[15 + 1] == "Vfine1 fine1 0 pwl(0 1.8 6e-09 1.8 6.06e-09 0)"
    assert sources[15 + 2] == "Vfine2 fine2 0 pwl(0 0)"


def test_transistor_run_numerics_are_converged():
    sys.path.insert(0, str(BENCH.parent))
    import loop
    options = dict(item.split("=") for item in loop.START_OPTIONS.split() if "=" in item)
    assert options["method"] == "trap" and options["bypass"] == "0"
    assert float(options["reltol"]) <= 1e-4 and float(options["trtol"]) <= 1
    assert "set xtrtol=1" in loop.START_INIT.splitlines()
    assert loop.START_STEP <= 5e-12
    # one vote needs two clk_div edges after the divider's start count (reference edges 1 and 9),
    # the power cycle eight periods after the line has filled, and no second vote on edge 17
    assert 13 <= loop.START_CYCLES < 17


def load_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_deck_slots_hold_one_run_each_and_refuse_the_next(tmp_path):
    bench = load_bench()
    path = str(tmp_path / "deck.lock")
    with bench.deck_slot(path, 2, wait=False) as first, bench.deck_slot(path, 2, wait=False) as second:
        assert first.handle.name != second.handle.name
        with pytest.raises(BlockingIOError):
            with bench.deck_slot(path, 2, wait=False):
                pass
    with bench.deck_slot(path, 2, wait=False) as again:
        assert again.handle.name.endswith(".0")


def test_deck_slot_count_below_one_fails():
    bench = load_bench()
    with pytest.raises(ValueError):
        bench.deck_slot("x", 0)
