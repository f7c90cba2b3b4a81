import shutil
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from darsa.butterfly import largest_squares
from sweeps.plots import (WAVE_COLUMNS, PlotError, figures, main, one_figure, plot_access, printed_figures,
                          read_table, read_values, specification, square_corners)

CASES = Path(__file__).resolve().parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


def write_wave(path, rows):
    lines = [" ".join(WAVE_COLUMNS)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_rows(count=20):
    return [(1e-10 * step, 1.8 - 0.1 * step, -0.01 * step, 0.09 * step) for step in range(count)]


# VALUES

def test_values_are_read_by_row_and_place(tmp_path):
    write_values(tmp_path, HEADER + "write_time,fs_cold vdd=1.5 sample 1,0.25,ns,schematic\n"
                 "write_time,fs_cold vdd=1.5 sample 2,0.26,ns,schematic\n"
                 "write_yield,\"fs_cold vdd=1.5, mean of 2 samples\",1.0,,schematic\n")
    entries = read_values(tmp_path)
    assert figures(entries, "write_time", r"fs_cold vdd=1.5 sample \d+") == {
        "fs_cold vdd=1.5 sample 1": 0.25, "fs_cold vdd=1.5 sample 2": 0.26}
    assert one_figure(entries, "write_yield", "fs_cold vdd=1.5, mean of 2 samples", tmp_path) == 1.0


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(PlotError, match="values.csv"):
        read_values(tmp_path)


@pytest.mark.parametrize("text, match", [
    ("", "header"),
    ("row,where,value\nnbl_level,tt,-199,mV\n", "header"),
    (HEADER + "nbl_level,tt,-199.2,mV\n", "4 fields"),
    (HEADER + "nbl_level,tt,-19x.2,mV,schematic\n", "line 2"),
    (HEADER + "nbl_level,tt,nan,mV,schematic\n", "not finite"),
])
def test_garbled_values_fail(tmp_path, text, match):
    write_values(tmp_path, text)
    with pytest.raises(PlotError, match=match):
        read_values(tmp_path)


def test_missing_row_fails(tmp_path):
    write_values(tmp_path, HEADER + "nbl_disturb,tt,0,cells,schematic\n")
    with pytest.raises(PlotError, match="0 values of row nbl_level"):
        one_figure(read_values(tmp_path), "nbl_level", "tt", tmp_path)


# WAVEFORMS

def test_wave_is_read_by_column(tmp_path):
    wave = read_table(write_wave(tmp_path / "nbl_wave.dat", ramp_rows()), WAVE_COLUMNS)
    assert wave["v(xcol.nbl)"][-1] == pytest.approx(-0.19)
    assert len(wave["time"]) == 20


def test_missing_wave_fails(tmp_path):
    with pytest.raises(PlotError, match="nbl_wave.dat"):
        read_table(tmp_path / "nbl_wave.dat", WAVE_COLUMNS)


def test_garbled_wave_fails(tmp_path):
    path = write_wave(tmp_path / "nbl_wave.dat", ramp_rows())
    lines = path.read_text().splitlines()

    path.write_text("\n".join(lines[:5] + ["1.2e-09 1.0 -0.1"] + lines[6:]))
    with pytest.raises(PlotError, match="line 6: 3 columns"):
        read_table(path, WAVE_COLUMNS)

    path.write_text("\n".join(lines[:5] + ["1.2e-09 1.0 -0.1 x"] + lines[6:]))
    with pytest.raises(PlotError, match="line 6"):
        read_table(path, WAVE_COLUMNS)

    path.write_text("\n".join(["time v(xcol.bl) v(xcol.nbl)"] + lines[1:]))
    with pytest.raises(PlotError, match="header"):
        read_table(path, WAVE_COLUMNS)

    path.write_text("\n".join(lines[:4]))
    with pytest.raises(PlotError, match="3 rows"):
        read_table(path, WAVE_COLUMNS)


def test_wave_with_time_going_back_fails(tmp_path):
    rows = ramp_rows()
    rows[7], rows[8] = rows[8], rows[7]
    with pytest.raises(PlotError, match="does not rise"):
        read_table(write_wave(tmp_path / "nbl_wave.dat", rows), WAVE_COLUMNS)


# PRINTED FIGURES

def test_printed_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("Icarus: 12 cycles\nt_access_ns = 3.53\nt_access_model_ns=3.4e0\nnote: x = y\n")
    assert printed_figures(path) == {"t_access_ns": 3.53, "t_access_model_ns": 3.4}
    path.write_text("t_access_ns = 3.53\nt_access_ns = 3.6\n")
    with pytest.raises(PlotError, match="printed twice"):
        printed_figures(path)


# SQUARES

def test_square_corners_of_symmetric_ramps():
    # Both curves fall from 0.7 V to 1.1 V, so each lobe holds a square of 0.7 V
    # with its lower-left corner on the other curve.
    x = np.linspace(0.0, 1.8, 721)
    curve = (x, np.clip(1.8 * (1.1 - x) / 0.4, 0.0, 1.8))
    sides = largest_squares(curve, curve, 1.8)
    (lower_x, lower_y), (upper_x, upper_y) = square_corners(curve, curve, sides)
    assert (lower_x, lower_y) == (pytest.approx(1.1, abs=1e-3), pytest.approx(0.0, abs=1e-3))
    assert (upper_x, upper_y) == (pytest.approx(0.0, abs=1e-3), pytest.approx(1.1, abs=1e-3))


def test_square_of_another_side_fails():
    x = np.linspace(0.0, 1.8, 721)
    curve = (x, np.clip(1.8 * (1.1 - x) / 0.4, 0.0, 1.8))
    with pytest.raises(PlotError, match="darsa.snm gives"):
        square_corners(curve, curve, (0.6, 0.7))


# ACCESS TIME

def test_access_plot_from_model_runs(tmp_path):
    rows, corners = specification()
    result = plot_access(rows, corners, False, tmp_path, runs=CASES / "plots_model")
    assert result["ss_cold_ns"] == (3.7, 3.55)
    image = matplotlib.image.imread(tmp_path / "access.png")
    assert image.shape[:2] == (400, 640)
    assert (tmp_path / "access.png").stat().st_size < 100_000


def test_access_plot_fails_without_a_corner(tmp_path):
    runs = tmp_path / "model"
    shutil.copytree(CASES / "plots_model", runs)
    shutil.rmtree(runs / "sf_hot")
    rows, corners = specification()
    with pytest.raises(PlotError, match="sf_hot: missing.*make model-timing"):
        plot_access(rows, corners, False, tmp_path, runs=runs)
    assert not (tmp_path / "access.png").exists()


def test_access_plot_fails_without_the_transistor_figure(tmp_path):
    runs = tmp_path / "model"
    shutil.copytree(CASES / "plots_model", runs)
    log = runs / "tt/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("t_access_ns", "t_read_ns"))
    rows, corners = specification()
    with pytest.raises(PlotError, match="printed no t_access_ns"):
        plot_access(rows, corners, False, tmp_path, runs=runs)


def test_access_plot_fails_on_a_schematic_column(tmp_path):
    runs = tmp_path / "model"
    shutil.copytree(CASES / "plots_model", runs)
    (runs / "ff_hot/spec/model/ff_hot/cells.spice").write_text("* column\n.subckt column\n.ends column\n")
    rows, corners = specification()
    with pytest.raises(PlotError, match="not the extracted netlist"):
        plot_access(rows, corners, False, tmp_path, runs=runs)


def test_unknown_plot_is_refused():
    with pytest.raises(SystemExit):
        main(["nbl", "--no-sim"])
