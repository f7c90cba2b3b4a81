import os
from pathlib import Path

import pytest

from flow.to_spice import DEFAULT_CELLS, NetlistError, cell_pins, convert, main, rtl_ports

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "to_spice_small"
ROOT = Path(__file__).resolve().parent.parent


def convert_small(netlist, cells=None):
    cells_text = (SMALL / "cells.spice").read_text() if cells is None else cells
    return convert(netlist.read_text(), (SMALL / "ports.sv").read_text(), cells_text, "tiny", netlist.name)


# KNOWN ANSWERS

def test_small_netlist():
    assert convert_small(SMALL / "netlist.v") == (SMALL / "expected.spice").read_text()


def test_kit_pin_order():
    # the kit's own library, so this fails where the PDK is missing
    cells = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / DEFAULT_CELLS
    lines = convert_small(CASES / "to_spice_kit.v", cells.read_text()).splitlines()
    assert "XCOUNT_0___DFF_PN0_ CLK count_next_0_ RESET_N VSS VSS VDD VDD COUNT0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "X_5_ net5_1 VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1" in lines
    assert "X_7_ VSS VSS VDD VDD HIGH _7__LO_open sky130_fd_sc_hd__conb_1" in lines


def test_controller_ports_in_rtl_order():
    ports = rtl_ports((ROOT / "rtl/darsa_bist.sv").read_text(), "darsa_bist")
    assert [(name, direction, bits) for name, direction, bits in ports][:5] == [
        ("CLK", "input", None), ("BIST_START", "input", None), ("BIST_DONE", "output", None),
        ("BIST_FAIL", "output", None), ("BIST_FADDR", "output", [0, 1, 2, 3])]
    assert [name for name, _, _ in ports][5:] == ["Q", "TSEL", "TCEN", "TWEN", "TA", "TD"]


def test_continued_subckt_line():
    assert cell_pins((SMALL / "cells.spice").read_text())["demo_xor"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]


# BAD INPUTS

@pytest.mark.parametrize("case, message", [
    ("to_spice_truncated.v", "ends early"),
    ("to_spice_unknown_cell.v", "demo_xnor"),
    ("to_spice_bad_pin.v", "does not have"),
    ("to_spice_port_mismatch.v", "ports differ"),
    ("to_spice_undeclared_net.v", "not declared"),
    ("to_spice_shorted_ports.v", "join"),
    ("to_spice_whole_bus.v", "does not match"),
])
def test_bad_netlist(case, message):
    with pytest.raises(NetlistError, match=message):
        convert_small(CASES / case)


def test_empty_cell_library():
    with pytest.raises(NetlistError, match="no .subckt"):
        convert_small(SMALL / "netlist.v", cells="* nothing here\n")


def test_missing_netlist_file(tmp_path, capsys):
    output = tmp_path / "out.spice"
    status = main([str(tmp_path / "absent.v"), "--rtl", str(SMALL / "ports.sv"),
                   "--cells", str(SMALL / "cells.spice"), "--module", "tiny", "-o", str(output)])
    assert status == 1
    assert not output.exists()
    assert "absent.v" in capsys.readouterr().err
