"""Writes doc/datasheet_figures.rst, the datasheet's table of figures by corner, from the values
that whole `signoff run`s of signoff/darsa.toml, signoff/column.toml and
signoff/replica_column.toml left behind.

    python3 sweeps/datasheet_table.py RUN_NAME VALUES_CSV [VALUES_CSV ...]

RUN_NAME names the run in the page, for example "CI run of commit 1234abc".
"""

import csv
import math
import pathlib
import sys

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
OUTPUT = pathlib.Path("doc/datasheet_figures.rst")

# FIGURES
# (label, unit, netlist, how, source): how is "max" or "min" over a row's values at a corner,
# "4sigma-" or "4sigma+" for mean minus or plus 4 sigma from the _mean_ and _sigma_ rows.
FIGURES = [
    ("Checkerboard and inverse, wrong bits", "bits", "extracted", "max", "function"),
    ("Read access time, clock to Q", "ns", "extracted", "max", "access_time"),
    ("Read access time of the timed model", "ns", "model", "max", "model_access"),
    ("Read access time, one read in the model bench", "ns", "extracted", "max", "model_core_access"),
    ("Model against that read, access time", "%", "model", "max", "model_access_error"),
    ("Model's timing file against the committed one, differing delays", "count", "model", "max", "model_timing_stale"),
    ("Write time of the timed model", "ns", "model", "max", "model_write_time"),
    ("NBL depth of the timed model", "mV", "model", "max", "model_nbl"),
    ("Write time, worst of 200 seeds at 1.5 V", "ns", "extracted", "max", "write_time"),
    ("Write time with the assist off, worst of 200 seeds at 1.5 V", "ns", "extracted", "max", "write_time_no_assist"),
    ("Wordline to kick, worst of 200 seeds at 1.5 V", "ns", "extracted", "max", "kick_delay"),
    ("NBL level of the written low bitline", "mV", "extracted", "max", "nbl_level"),
    ("NBL level, column alone", "mV", "extracted", "max", "nbl_level_column"),
    ("Unselected cells flipped by the NBL", "cells", "extracted", "max", "nbl_disturb"),
    ("NBL node step against the capacitor ratio", "%", "extracted", "max", "nbl_ratio"),
    ("Written bitline when NBL_HOLD falls", "mV", "extracted", "max", "footer_release_level"),
    ("Written bitline when the wordline reaches 10%", "mV", "extracted", "max", "wordline_start_level"),
    ("Written bitline's lowest level with the assist, 200 seeds", "mV", "extracted", "max", "assist_bitline"),
    ("NBL node's lowest level with NBL_DIS high, 200 seeds", "mV", "extracted", "min", "no_assist_nbl_node"),
    ("Written bitline's lowest level with NBL_DIS high, 200 seeds", "mV", "extracted", "min", "no_assist_bitline"),
    ("PCH_B at 90% before any wordline at 10%", "ns", "extracted", "min", "precharge_lead"),
    ("RBL fall from RWL, replica column alone", "ns", "extracted", "max", "rbl_fall_replica"),
    ("Reads after the clock stopped low for 1 us, wrong bits", "bits", "extracted", "max", "clock_stop_reads"),
    ("Read SNM, mean - 4 sigma of 200 seeds", "mV", "schematic", "4sigma-", "read_snm"),
    ("Hold SNM, mean - 4 sigma of 200 seeds", "mV", "schematic", "4sigma-", "hold_snm"),
    ("Write margin, mean - 4 sigma of 200 seeds", "mV", "schematic", "4sigma-", "write_margin"),
    ("Disturb flip level, mean + 4 sigma of 200 seeds", "mV", "schematic", "4sigma+", "disturb"),
    ("Sense margin, mean - 4 sigma of 50 seeds", "mV", "extracted", "4sigma-", "sense_margin"),
    ("Standby current, 1.95 V and 105 C", "uA", "extracted", "max", "standby_current"),
    ("Average power, 1.8 V, 27 C, 50 MHz", "uW", "extracted", "max", "active_power"),
    ("March C- on transistors, wrong words and BIST_FAIL", "count", "extracted", "max", "march_run"),
]


def read_values(paths):
    """Row name -> corner -> list of values. Every line must parse."""
    table = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ValueError(f"{path}: no row, where and value columns")
            for line in reader:
                corner = line["where"].replace(",", " ").split()[0]
                if corner not in CORNERS:
                    raise ValueError(f"{path}: unknown corner in {line['where']!r}")
                if line["value"] == "":
                    continue
                value = float(line["value"])
                if math.isnan(value):
                    raise ValueError(f"{path}: {line['row']} at {line['where']} is not a number")
                table.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return table


def figure(table, how, source, corner):
    """One cell of the page, or None where the row has no value at that corner."""
    if how in ("max", "min"):
        values = table.get(source, {}).get(corner)
        if not values:
            return None
        return max(values) if how == "max" else min(values)
    mean = table.get(f"{source}_mean_{corner}", {}).get(corner)
    sigma = table.get(f"{source}_sigma_{corner}", {}).get(corner)
    if not mean or not sigma:
        return None
    sign = -1 if how == "4sigma-" else 1
    return mean[0] + sign * 4 * sigma[0]


def text(value):
    if value is None:
        return ""
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def page(run_name, table):
    lines = [".. Written by sweeps/datasheet_table.py. Edit the generator, not this page.",
             "",
             f"The figures below come from the {run_name}. A blank cell is a corner at which the figure has no value in that run.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Figure",
             "     - Unit",
             "     - Netlist"]
    lines += [f"     - {corner}" for corner in CORNERS]
    found = 0
    for label, unit, netlist, how, source in FIGURES:
        cells = [figure(table, how, source, corner) for corner in CORNERS]
        found += any(cell is not None for cell in cells)
        lines += [f"   * - {label}", f"     - {unit}", f"     - {netlist}"]
        lines += [f"     - {text(cell)}" for cell in cells]
    if found == 0:
        raise ValueError("none of the datasheet's figures is in the values given")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 3:
        sys.exit(__doc__)
    run_name, *paths = arguments
    OUTPUT.write_text(page(run_name, read_values(paths)))


if __name__ == "__main__":
    main(sys.argv[1:])
