import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LAYOUT_NAMES = {"CKICK": ("kick_w", "kick_l"), "CBALLAST": ("ballast_w", "ballast_l")}


# SIZES
# LVS compares a MIM by W times L alone, while the kit's model goes by
# (W + 0.15)(L + 0.15), so a plate redrawn at the same area but another aspect
# would still match a stale schematic. These read both sides' W and L.

def schematic_sizes(text):
    found = re.findall(r"name=(C\w+) model=cap_mim_m3_1 W=([\d.]+) L=([\d.]+)", text)
    return {name: (float(width), float(length)) for name, width, length in found}


def layout_sizes(text):
    values = dict(re.findall(r"variable (\w+) ([\d.]+)", text))
    return {name: (float(values[width]), float(values[length])) for name, (width, length) in LAYOUT_NAMES.items()}


def mismatches(schematic, layout):
    drawn = layout_sizes(layout)
    entered = schematic_sizes(schematic)
    if set(entered) != set(drawn):
        raise ValueError(f"MIMs in the schematic {sorted(entered)} are not those drawn {sorted(drawn)}")
    return {name: (entered[name], drawn[name]) for name in drawn if entered[name] != drawn[name]}


def test_write_driver_mims_match_the_drawn_plates():
    schematic = (ROOT / "xschem/write_driver.sch").read_text()
    layout = (ROOT / "layout/write_driver.tcl").read_text()
    assert mismatches(schematic, layout) == {}


def test_a_plate_redrawn_at_the_same_area_is_caught():
    # the ballast entered as a 6 x 6 um plate, drawn as 3.9 x 9.19 um: 36 against 35.84 um2
    schematic = (CASES / "mim_stale/write_driver.sch").read_text()
    layout = (ROOT / "layout/write_driver.tcl").read_text()
    assert mismatches(schematic, layout) == {"CBALLAST": ((6.0, 6.0), (3.9, 9.19))}


def test_a_missing_capacitor_fails():
    layout = (ROOT / "layout/write_driver.tcl").read_text()
    with pytest.raises(ValueError):
        mismatches("C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CKICK model=cap_mim_m3_1 W=3 L=3 MF=1}", layout)
