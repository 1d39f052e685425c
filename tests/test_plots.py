"""The datasheet's plot script, on records made in the tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from cases import rf_waves as cases

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("predriver_plots", ROOT / "blocks" / "predriver" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

A1 = 2.5


def runs_with(tmp_path, corners=("tt",)):
    runs = tmp_path / "spec"
    for corner in corners:
        a3 = cases.cubic_for(A1, 4.0)
        cases.cubic_sweep(runs / "p1db" / corner, A1, a3, cases.sweep_levels())
        cases.enable_records(runs / "enable" / corner, 20e-9)
    return runs


def test_sweep_rows_and_p1db_from_a_cubic(tmp_path):
    runs = runs_with(tmp_path)
    rows, result = plots.sweep(runs / "p1db" / "tt")
    # the cubic's output P1dB is +4 dBm, its small-signal gain 20 log(2.5) = 7.96 dB
    assert result.op1db_dbm == pytest.approx(4.0, abs=0.05)
    assert rows[0][2] == pytest.approx(7.96, abs=0.01)
    assert [row[0] for row in rows] == sorted(row[0] for row in rows)


def test_enable_envelope_against_the_held_copy(tmp_path):
    # an envelope 1 - exp(-t / 20 ns) from EN: -6.02 dB where exp(-t / tau) = 0.5, near 0 dB at the end
    runs = runs_with(tmp_path)
    time, level = plots.enable(runs / "enable" / "tt")
    assert time[0] == pytest.approx(5.0)
    assert level[-1] == pytest.approx(0.0, abs=0.01)
    half = 20e-9 * math.log(2) * 1e9
    assert np.interp(half, time, level) == pytest.approx(-6.02, abs=0.6)
    assert all(later >= earlier - 1e-3 for earlier, later in zip(level, level[1:]))


def test_plots_are_written(tmp_path):
    runs = runs_with(tmp_path, ("ss_hot", "tt"))
    written = plots.draw(runs, tmp_path / "doc")
    assert [path.name for path in written] == ["predriver_p1db.png", "predriver_enable.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_no_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(plots.PlotError, match="no p1db run"):
        plots.draw(tmp_path / "spec", tmp_path / "doc")


def test_missing_level_file_fails(tmp_path):
    runs = runs_with(tmp_path)
    (runs / "p1db" / "tt" / "levels.txt").unlink()
    with pytest.raises(plots.PlotError, match="levels.txt"):
        plots.sweep(runs / "p1db" / "tt")


def test_garbled_enable_record_fails(tmp_path):
    runs = runs_with(tmp_path)
    path = runs / "enable" / "tt" / "enable.dat"
    lines = path.read_text().splitlines()
    lines[7] = lines[7][:10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.enable(runs / "enable" / "tt")


def test_main_reports_an_error(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path / "doc"), "--run", "none"]) == 1
    assert "error:" in capsys.readouterr().err


# the specification table

LIMITS_TEXT = """
[[spec]]
name = "iq_ma"
figure = "dc.iq_ma"
max = 2.0
unit = "mA"
about = "quiescent current"

[[spec]]
name = "gain_db"
figure = "ac.gain_db"
min = 6.0
unit = "dB"
about = "gain"
stretch = true
"""


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,schematic\n"
                                                               for row, where, value in rows))
    return path


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_TEXT)
    return (path,)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_greatest_for_a_maximum_and_the_least_for_a_minimum(tmp_path, limits, order):
    rows = [("iq_ma", "tt sample 1", 1.5), ("iq_ma", "tt sample 2", 1.9), ("gain_db", "tt", 9.0),
            ("gain_db", "tt temp=125", 7.0)][::order]
    table = plots.spec_table(write_values(tmp_path / "values.csv", rows), "the run", limits)
    assert "     - 1.9\n" in table and "     - 7\n" in table
    assert "Figures of the run" in table


def test_row_just_past_its_limit_is_missed(tmp_path, limits):
    rows = [("iq_ma", where, 2.001) for where in ("ss_hot", "tt", "ff_cold")]
    table = plots.spec_table(write_values(tmp_path / "values.csv", rows), "run", limits)
    lines = table.splitlines()
    status = lines[lines.index("     - 2.001") + 3]
    assert status == "     - missed"
    assert "not measured" in table  # gain_db has no figure


def test_row_at_its_limit_is_met(tmp_path, limits):
    rows = [("gain_db", where, 6.0) for where in ("ss_hot", "tt", "ff_cold")]
    table = plots.spec_table(write_values(tmp_path / "values.csv", rows), "run", limits)
    assert "     - met (stretch)" in table


def test_garbled_value_fails(tmp_path, limits):
    path = write_values(tmp_path / "values.csv", [("iq_ma", "tt", "1.5x")])
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.spec_table(path, "run", limits)


def test_missing_values_fail(tmp_path, limits):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.spec_table(tmp_path / "values.csv", "run", limits)


def test_values_with_another_header_fail(tmp_path, limits):
    path = tmp_path / "values.csv"
    path.write_text("name,value\niq_ma,1.5\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.spec_table(path, "run", limits)
