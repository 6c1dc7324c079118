import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "quarter.py"


def run_bench(tmp_path, arguments, **overrides):
    environment = {
        "PATH": "/usr/bin:/bin",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "quarter_cells_partial.spice"),
        "SIGNOFF_CORNER": "tt_027C_1v80",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_FREF_MHZ": "800.0",
    }
    environment.update(overrides)
    environment = {name: value for name, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, str(BENCH), *arguments], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_missing_cells_fail(tmp_path):
    result = run_bench(tmp_path, [])
    assert result.returncode != 0
    assert "pd" in result.stderr and "tap_buffer" in result.stderr
    assert " = " not in result.stdout


def test_missing_environment_fails(tmp_path):
    result = run_bench(tmp_path, [], SIGNOFF_FREF_MHZ=None)
    assert result.returncode != 0
    assert "SIGNOFF_FREF_MHZ" in result.stderr


def test_unknown_frequency_fails(tmp_path):
    result = run_bench(tmp_path, [], SIGNOFF_FREF_MHZ="700")
    assert result.returncode != 0
    assert "no starting code" in result.stderr
    assert " = " not in result.stdout


def test_missing_simulator_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in (
        "rx", "line_gate", "coarse_cell", "entry_cell", "fine_unit", "pd", "tap_buffer", "code_driver")))
    result = run_bench(tmp_path, [], SIGNOFF_NETLIST=str(netlist), PATH=str(tmp_path))
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert " = " not in result.stdout


def test_code_levels_are_the_controller_outputs(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in (
        "rx", "line_gate", "coarse_cell", "entry_cell", "fine_unit", "pd", "tap_buffer", "code_driver")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    sys.path.insert(0, str(BENCH.parent))
    import quarter
    lines = quarter.write_deck(tmp_path, 1.25e-9).read_text().splitlines()

    # a code above the bit's index raises the controller output, which turns the unit on
    assert "Bcoarse0 coarse0 0 V = v(coarse_code) > 0.5 ? vdd : 0" in lines
    assert "Bfine126 fine126 0 V = v(fine_code) > 126.5 ? vdd : 0" in lines
    assert "Xdrive_c3 coarse3 c3 c3_b vpwr 0 code_driver" in lines
    assert "Xdrive_f7 fine7 f7 fb7 vpwr 0 code_driver" in lines
    assert "Vgate_run gate_run 0 {vdd}" in lines and "Vgate_trial gate_trial 0 0" in lines
    assert "Xdrive_run gate_run run run_b vpwr 0 code_driver" in lines
    assert not any("_n" in line.split()[0] for line in lines if line.startswith(("B", "V")))


def test_reduced_deck_draws_the_window(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in (
        "rx", "line_gate", "coarse_cell", "entry_cell", "fine_unit", "pd", "tap_buffer", "code_driver")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    sys.path.insert(0, str(BENCH.parent))
    import quarter
    lines = quarter.write_reduced_deck(tmp_path, 1.25e-9, 25, 45, 2).read_text().splitlines()

    assert "Xdrive_f25 fine25 f25 fb25 vpwr 0 code_driver" in lines
    assert "Bfine44 fine44 0 V = v(fine_code) > 44.5 ? vdd : 0" in lines
    assert not any(line.startswith(("Xdrive_f24 ", "Xdrive_f45 ", "Xdrive_c4 ")) for line in lines)
    assert "Vfine_on0 fine_on0 0 {vdd}" in lines and "Vfine_off4 fine_off4 0 0" in lines
    # six banks of 20 drawn units, and no bank left whole
    assert sum(1 for line in lines if line.endswith("fine_unit")) == 120
    assert not any(line.endswith("fine_bank") or line.endswith(" line") for line in lines)
    # cells 0 to 3 of every segment, the last one holding its return input high
    cells = [line.split() for line in lines if line.startswith("X")]
    assert sum(1 for words in cells if "coarse_cell" in words or "entry_cell" in words) == 4 * 4 + 2
    assert "Xseg3_3 seg3_fwd3 c3 vpwr seg3_fwd4 seg3_ret3 vpwr 0 coarse_cell" in lines
    # the held cell and its code driver come after every other device
    last = [i for i, line in enumerate(lines) if line.startswith("X")][-5:]
    assert {lines[i].split()[0] for i in last} == {"Xseg1_3", "Xseg2_3", "Xseg3_3", "Xseg4_3", "Xdrive_c3"}


def cell_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b vdd vss\nXN{cell} a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                               f"XP{cell} a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=3\n.ends\n"
                               for cell in ("rx", "line_gate", "coarse_cell", "entry_cell", "fine_unit", "pd",
                                            "tap_buffer", "code_driver", "tap_stage")))
    return netlist


def reduced_deck(tmp_path, monkeypatch, *arguments, **options):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cell_netlist(tmp_path)))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    sys.path.insert(0, str(BENCH.parent))
    import quarter
    return quarter, quarter.write_reduced_deck(tmp_path, 1.25e-9, *arguments, **options).read_text().splitlines()


def devices(lines):
    return [line.split()[0] for line in lines if line.startswith("X")]


def test_narrow_window_shares_the_draw_order(tmp_path, monkeypatch):
    _, wide = reduced_deck(tmp_path, monkeypatch, 76, 100, 1)
    _, narrow = reduced_deck(tmp_path, monkeypatch, 82, 94, 1)
    wide, narrow = devices(wide), devices(narrow)
    # every device up to the last unit of the narrow window comes in the same order
    shared = max(i for i, name in enumerate(narrow) if name.startswith("Xdrive_f")) + 1
    assert wide[:shared] == narrow[:shared]
    assert [name for name in narrow[:shared] if name.startswith("Xdrive_f")][:3] == ["Xdrive_f87", "Xdrive_f88", "Xdrive_f86"]
    assert "Xdrive_f81" in wide[shared:] and "Xdrive_f81" not in narrow
    assert len(narrow) < len(wide)


def test_group_keeps_its_own_mismatch(tmp_path, monkeypatch):
    quarter, lines = reduced_deck(tmp_path, monkeypatch, 82, 94, 1, group="tap_buffers")
    named = {line.split()[0]: line for line in lines if line.startswith("X")}
    assert named["Xbuf_ref"].endswith(" tap_buffer") and named["Xbuf_quarter"].endswith(" tap_buffer")
    assert named["Xbuf_p0"].endswith(" tap_buffer_frozen")
    assert named["Xpd"].endswith(" pd_frozen") and " coarse_cell_frozen " in named["Xseg1_1"]
    # merged kit devices keep m and take their mult times the freezing factor
    merged = [line for name, line in named.items() if name.startswith("Xseg2_bank_on") and "sky130_fd_pr__" in line]
    assert merged and all(" mult=" in line and " mult=1e+12" not in line for line in merged)
    frozen = (tmp_path / "frozen_cells.spice").read_text().splitlines()
    assert ".subckt tap_buffer_frozen a b vdd vss" in frozen
    assert "XNtap_buffer a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1e+12" in frozen
    assert "XPtap_buffer a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=3e+12" in frozen
    assert sum(1 for line in lines if line.startswith(".include") and "frozen_cells.spice" in line) == 1


def test_groups_cover_every_instance_once(tmp_path, monkeypatch):
    quarter, lines = reduced_deck(tmp_path, monkeypatch, 82, 94, 1)
    for name in devices(lines):
        owners = [group for group in [*quarter.GROUPS, quarter.REST] if quarter.in_group(name, group)]
        assert len(owners) == 1, (name, owners)
    assert quarter.in_group("Xpd", "detector") and not quarter.in_group("Xpd_dummy0", "detector")


def test_a_singular_matrix_fails_even_when_stepping_recovers():
    sys.path.insert(0, str(BENCH.parent))
    import quarter
    singular = "Warning: singular matrix:  check node l4\n\nNote: Starting dynamic gmin stepping\n"
    assert quarter.failure(singular + "Warning: Dynamic gmin stepping failed\n") is not None
    assert quarter.failure(singular + "Note: Starting source stepping\nNote: Source stepping completed\n") is not None
    assert quarter.failure("doAnalyses: TRAN:  Timestep too small; time = 1.5e-09\n") is not None
    assert quarter.failure("Note: Source stepping completed\ntran simulation(s) aborted\n") is not None
    assert quarter.failure("Initial Transient Solution\n") is None


def test_device_group_spares_one_device(tmp_path, monkeypatch):
    sys.path.insert(0, str(BENCH.parent))
    import quarter
    monkeypatch.setitem(quarter.DEVICE_GROUPS, "tap_input_nfets",
                        (("Xbuf_ref", "Xbuf_quarter"), "tap_buffer", "XNtap_buffer"))
    quarter, lines = reduced_deck(tmp_path, monkeypatch, 82, 94, 1, group="tap_input_nfets")
    named = {line.split()[0]: line for line in lines if line.startswith("X")}
    assert named["Xbuf_ref"].endswith(" tap_buffer_only_XNtap_buffer")
    assert named["Xbuf_quarter"].endswith(" tap_buffer_only_XNtap_buffer")
    assert named["Xbuf_p0"].endswith(" tap_buffer_frozen") and named["Xpd"].endswith(" pd_frozen")
    frozen = (tmp_path / "frozen_cells.spice").read_text().split(".ends")
    spared = [block for block in frozen if ".subckt tap_buffer_only_XNtap_buffer " in block]
    assert len(spared) == 1
    assert "XNtap_buffer a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" in spared[0]
    assert "XPtap_buffer a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=3e+12" in spared[0]
