import subprocess
from pathlib import Path

import pytest

from benches import model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TIMING = CASES / "model_timing.svh"


# NGSPICE OUTPUT

def test_read_figures_of_a_slice_run():
    text = (CASES / "model_read0.log").read_text()
    found = model.figures(text, ["clk_wl_ns", "wl_sae_ns", "sae_q_ns", "bitline_mv", "q_end"])
    assert found["clk_wl_ns"] == pytest.approx(0.749136)
    assert found["wl_sae_ns"] == pytest.approx(0.586077)
    assert found["sae_q_ns"] == pytest.approx(0.269625)
    assert found["bitline_mv"] == pytest.approx(-1734.05)
    assert model.spice_errors(text) == []


def test_a_failed_measure_is_an_error_and_leaves_no_value():
    text = (CASES / "model_failed_measure.log").read_text()
    assert any("out of interval" in line for line in model.spice_errors(text))
    with pytest.raises(model.BenchError, match="no value for x_ns"):
        model.figures(text, ["x_ns"])


@pytest.mark.parametrize("text, message", [
    ("", "no value"),
    ("clk_wl_ns = 0.7\n", "no value for wl_sae_ns"),
    ("clk_wl_ns = 0.7\nwl_sae_ns = 0.7.1\n", "not a number"),
    ("clk_wl_ns = 0.7\nwl_sae_ns = nan\n", "not finite"),
    ("clk_wl_ns = 0.7\nclk_wl_ns = 0.8\nwl_sae_ns = 0.5\n", "printed twice"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(model.BenchError, match=message):
        model.figures(text, ["clk_wl_ns", "wl_sae_ns"])


# ICARUS OUTPUT

def test_read_the_model_banner():
    printed = model.banner((CASES / "model_icarus.log").read_text())
    assert printed == {"corner": "tt", "access": 1.673, "clk_wl": 0.749, "wl_sae": 0.586, "sae_q": 0.338,
                       "write": 0.154, "nbl": -199.0}


def test_a_missing_banner_fails():
    with pytest.raises(model.BenchError, match="0 times"):
        model.banner("store_ns = 0.9\naccess_ns = 1.6\n")


# FIGURES

READ_0 = {"clk_wl_ns": 0.749, "wl_sae_ns": 0.586, "sae_q_ns": 0.270, "bitline_mv": -1734.0, "q_end": 0.0}
READ_1 = {"clk_wl_ns": 0.748, "wl_sae_ns": 0.587, "sae_q_ns": 0.338, "bitline_mv": 1740.0, "q_end": 1.0}


def test_access_path_takes_the_slower_edge_of_q():
    path = model.access_path({0: READ_0, 1: READ_1})
    assert path["t_clk_wl"] == 0.749 and path["t_wl_sae"] == 0.587
    assert path["t_sae_q"] == 0.338 and path["t_sae_q_fall"] == 0.270 and path["t_sae_q_rise"] == 0.338
    assert path["split"] == 1734.0


def test_a_split_the_wrong_way_is_negative():
    path = model.access_path({0: READ_0 | {"bitline_mv": 50.0}, 1: READ_1})
    assert path["split"] == -50.0


def test_a_slice_read_of_the_wrong_value_fails():
    with pytest.raises(model.BenchError, match="not 1"):
        model.access_path({0: READ_0, 1: READ_1 | {"q_end": 0.02}})


def test_write_figures():
    assert model.write_figures({"write_ns": 0.154, "nbl_mv": -199.2, "cell_end": -1.0}) == {"t_write": 0.154, "v_nbl": -199.2}
    with pytest.raises(model.BenchError, match="did not flip"):
        model.write_figures({"write_ns": 0.154, "nbl_mv": -199.2, "cell_end": 1.0})


def test_access_error_is_relative_to_the_transistors():
    assert model.access_error_pct(1.673, 1.764) == pytest.approx(5.159, abs=0.01)
    with pytest.raises(model.BenchError):
        model.access_error_pct(1.673, 0.0)


def test_timing_file():
    text = model.timing_file("ss_cold", {"t_clk_wl": 1.5544, "t_wl_sae": 1.0391, "t_sae_q": 0.7174,
                                         "t_write": 0.28752, "v_nbl": -157.74})
    lines = text.splitlines()
    assert lines[0] == "// Written by benches/model.py. Edit the generator, not this file."
    assert lines[1:] == ['`define DARSA_CORNER "ss_cold"', "`define DARSA_T_CLK_WL 1.554", "`define DARSA_T_WL_SAE 1.039",
                         "`define DARSA_T_SAE_Q 0.717", "`define DARSA_T_WRITE 0.288", "`define DARSA_V_NBL -157.7"]


TIMING_TT = {"t_clk_wl": 0.749, "t_wl_sae": 0.586, "t_sae_q": 0.338, "t_write": 0.154, "v_nbl": -199.2}


def test_a_timing_file_equal_to_the_committed_one_is_not_stale():
    text = model.timing_file("tt", TIMING_TT)
    assert model.stale_defines(text, text) == 0
    assert model.stale_defines(text, TIMING.read_text()) == model.stale_defines(TIMING.read_text(), text)


def test_each_changed_or_missing_define_counts_once():
    committed = model.timing_file("tt", TIMING_TT)
    changed = model.timing_file("tt", TIMING_TT | {"t_wl_sae": 0.601, "v_nbl": -180.0})
    assert model.stale_defines(changed, committed) == 2
    assert model.stale_defines(committed, changed) == 2
    shorter = "\n".join(line for line in committed.splitlines() if "T_WRITE" not in line) + "\n"
    assert model.stale_defines(shorter, committed) == 1
    assert model.stale_defines(committed, shorter) == 1
    assert model.stale_defines(model.timing_file("ss_cold", TIMING_TT), committed) == 1


@pytest.mark.parametrize("text, message", [
    ("", "defines nothing"),
    ("// Written by benches/model.py.\n", "defines nothing"),
    ("`define DARSA_T_WRITE 0.154\n`define DARSA_T_WRITE 0.155\n", "twice"),
    ("`define DARSA_T_WRITE\n", "not a define"),
    ("DARSA_T_WRITE = 0.154\n", "not a define"),
])
def test_a_missing_or_garbled_timing_file_fails(text, message):
    with pytest.raises(model.BenchError, match=message):
        model.stale_defines(text, model.timing_file("tt", TIMING_TT))


def test_run_deck_takes_blocks_from_signoff():
    text = model.deck(ROOT / "benches/model_read.sp", "/run/header.spice", "/run/cells.spice", {"stored": 1})
    lines = text.splitlines()
    assert lines[:4] == [lines[0], ".include /run/header.spice", ".include /run/cells.spice", ".include blocks.spice"]
    assert f".include {ROOT / 'benches/slice.spice'}" in lines
    assert not any("column.spice" in line for line in lines)
    assert ".param stored=1" in lines and ".param stored=0" not in lines


def test_blocks_leave_out_what_signoff_supplies():
    netlist = ".subckt column WL0 VDD VSS\n.ends column\n.subckt control A\n.ends\n"
    text = model.blocks(netlist)
    found = model.subcircuits(text)
    assert found == {"decoder", "darsa_core"}
    assert model.subcircuits(model.blocks(netlist + ".subckt decoder A\n.ends\n")) == {"darsa_core"}


# MODEL IN ICARUS

def build(tmp_path, *sources):
    program = tmp_path / "model.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)], capture_output=True, text=True)
    return built, program


def test_model_access_and_store_are_sums_of_block_delays(tmp_path):
    output = model.model_run(tmp_path, TIMING)
    measured = model.figures(output, ["access_ns", "store_ns"])
    assert measured["access_ns"] == pytest.approx(0.6 + 0.5 + 0.4, abs=0.001)
    assert measured["store_ns"] == pytest.approx(0.6 + 0.3, abs=0.001)


def test_model_fails_to_build_without_its_timing_file(tmp_path):
    built, program = build(tmp_path, ROOT / "rtl/darsa_model.sv", ROOT / "benches/model_tb.sv")
    assert built.returncode != 0
    assert "DARSA_" in built.stdout + built.stderr


def test_model_behaviour(tmp_path):
    built, program = build(tmp_path, TIMING, ROOT / "rtl/darsa_model.sv", CASES / "model_checks_tb.sv")
    assert built.returncode == 0, built.stderr
    output = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True).stdout
    checks = [line for line in output.splitlines() if line.startswith("check ")]
    assert len(checks) == 10
    assert all(line.endswith(": ok") for line in checks), output
    assert checks[2] == "check late address read: ok"
    assert "failures = 0" in output


def test_write_outside_the_nbl_window_stores_x(tmp_path):
    shallow = tmp_path / "shallow.svh"
    shallow.write_text(TIMING.read_text().replace("-190.0", "-80.0"))
    built, program = build(tmp_path, shallow, ROOT / "rtl/darsa_model.sv", CASES / "model_checks_tb.sv")
    assert built.returncode == 0, built.stderr
    output = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True).stdout
    assert "NBL -80 mV is outside -300 to -100 mV, so word 2 holds X" in output
    assert "check read after write: xxxx, expected beef" in output
