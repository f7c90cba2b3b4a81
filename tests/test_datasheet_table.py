import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/datasheet_values"
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "sweeps/datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def test_worst_of_both_orders():
    table = datasheet_table.read_values([CASES / "values.csv"])
    assert datasheet_table.figure(table, "max", "access_time", "tt") == pytest.approx(1.75)
    assert datasheet_table.figure(table, "max", "access_time", "ss_cold") == pytest.approx(3.53)
    assert datasheet_table.figure(table, "max", "access_time", "ff_hot") is None


def test_four_sigma_sides():
    table = datasheet_table.read_values([CASES / "values.csv"])
    assert datasheet_table.figure(table, "4sigma-", "read_snm", "tt") == pytest.approx(320.0)
    assert datasheet_table.figure(table, "4sigma+", "disturb", "sf_hot") == pytest.approx(-960.0)


def test_page_names_the_run():
    table = datasheet_table.read_values([CASES / "values.csv"])
    text = datasheet_table.page("CI run of commit 0000000", table)
    assert "CI run of commit 0000000" in text
    assert "     - 3.53" in text


@pytest.mark.parametrize("name", ["garbled.csv", "nocorner.csv", "missing.csv"])
def test_bad_input_fails(name):
    with pytest.raises((ValueError, OSError)):
        datasheet_table.read_values([CASES / name])


def test_no_figure_fails():
    with pytest.raises(ValueError):
        datasheet_table.page("run", {})
