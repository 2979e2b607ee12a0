# ======================================================================
# test_results.py
# Known answers and missing inputs for tools/results.py
# ======================================================================
import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import results  # noqa: E402

CORNERS = ["tt_27C_0v60", "ss_0C_0v54", "ff_70C_0v66"]
MODEL_NAMES = [name for name, _, _, _ in results.CONVEYOR]


def case(name):
    return os.path.join(CASES, name)


def cells_of(line):
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def missing(call, *words):
    with pytest.raises(results.Missing) as error:
        call()
    assert all(word in str(error.value) for word in words), str(error.value)


# ---- command and bench logs

def test_model_log_known():
    figures = results.model_figures(case("model_known"), CORNERS, MODEL_NAMES)
    assert figures[("tt_27C_0v60", 0)]["beta0"] == pytest.approx(0.97804)
    assert figures[("ss_0C_0v54", 1)]["rz_mohm"] == pytest.approx(631.04)
    assert figures[("ff_70C_0v66", 0)]["ccii_power_nw"] == pytest.approx(32.802)
    # the block's own output lines are not figures
    assert "vp" not in figures[("tt_27C_0v60", 0)]


def test_model_log_sim_folder_names():
    # `signoff sim --at rng=0` writes CORNER_rng_0.0
    figures = results.model_figures(case("model_sim_names"), CORNERS[:1], MODEL_NAMES)
    assert figures[("tt_27C_0v60", 1)]["beta0"] == pytest.approx(0.96824)
    assert figures[("tt_27C_0v60", 0)]["lx_h"] == pytest.approx(21.7)


def test_model_absent_is_not_run(tmp_path):
    assert results.model_figures(str(tmp_path), CORNERS, MODEL_NAMES) is None


def test_model_log_missing():
    missing(lambda: results.model_figures(case("model_no_log"), CORNERS[:1], MODEL_NAMES),
            "tt_27C_0v60_rng_1", "command.log", "missing")


def test_model_figure_missing():
    missing(lambda: results.model_figures(case("model_no_figure"), CORNERS[:1], MODEL_NAMES),
            "tt_27C_0v60_rng_1", "no figure rz_mohm")


def test_model_figure_garbled():
    missing(lambda: results.model_figures(case("model_garbled"), CORNERS[:1], MODEL_NAMES),
            "tt_27C_0v60_rng_1", "beta0 = 0.97.8")


# ---- make sweeps

def test_dynamic_range_known():
    found = results.dynamic_range(case("sweeps_known"), CORNERS)
    assert found[("tt_27C_0v60", 0)] == 520
    assert found[("ss_0C_0v54", 0)] == 410.5
    assert found[("ff_70C_0v66", 1)] == 455
    # "none" and an empty field: 1 % not reached within the sweep
    assert found[("tt_27C_0v60", 1)] is None
    assert found[("ff_70C_0v66", 0)] is None


def test_dynamic_range_absent_is_not_run(tmp_path):
    assert results.dynamic_range(str(tmp_path / "sweeps"), CORNERS) is None


def test_dynamic_range_missing_file():
    missing(lambda: results.dynamic_range(case("sweeps_no_file"), CORNERS),
            "dynamic_range.csv", "missing")


def test_dynamic_range_missing_line():
    missing(lambda: results.dynamic_range(case("sweeps_no_line"), CORNERS),
            "no line for ss_0C_0v54 rng=1")


def test_dynamic_range_header():
    missing(lambda: results.dynamic_range(case("sweeps_bad_header"), CORNERS), "header")


def test_dynamic_range_garbled():
    missing(lambda: results.dynamic_range(case("sweeps_text"), CORNERS), "line 5", "38O")


def test_dynamic_range_beyond_sweep():
    missing(lambda: results.dynamic_range(case("sweeps_garbled"), CORNERS), "line 7", "710")


# ---- figure of merit

def test_figure_of_merit_known():
    # 0.5 V x 100 nA = 50 nW; 282.84 mVpp is 100 mVrms, over 100 uVrms DR = 1000;
    # 50 nW / (2 x 1 kHz x 1000) = 25 fJ
    power, ratio, merit = results.figure_of_merit(0.5, 100.0, 1000.0, 100.0,
                                                  200 * math.sqrt(2))
    assert power == pytest.approx(50e-9)
    assert ratio == pytest.approx(1000.0)
    assert merit == pytest.approx(25e-15)


def test_merit_table_bound(monkeypatch):
    values = {}
    for rng, suffix in ((0, "2k"), (1, "20k")):
        for corner in CORNERS:
            where = "%s rng=%d" % (corner, rng)
            values.setdefault("idd_%s_corners" % suffix, []).append((100.0, where, "extraction"))
            values.setdefault("bp_fc_%s" % suffix, []).append((1000.0, where, "extraction"))
            values.setdefault("noise_%s" % suffix, []).append((100.0, where, "extraction"))
    monkeypatch.setattr(results, "values_of", lambda config: (values, "2026-12-24"))
    monkeypatch.setattr(results, "sweeps_folder", lambda: case("sweeps_known"))
    table = results.merit_table("lubfilter")
    rows = [line for line in table.splitlines() if line.startswith("| 2") and "|---" not in line]
    assert len(rows) == 6
    # tt, 20 kHz range: 1 % not reached, a bound at 600 mVpp
    (bound,) = [row for row in rows if row.startswith("| 20 kHz | tt |")]
    assert "above 600" in bound and "> " in bound and "< " in bound
    # tt, 2 kHz range: 60 nW, DR = 183.85 mVrms / 100 uVrms, 16.3 fJ
    (known,) = [row for row in rows if row.startswith("| 2 kHz | tt |")]
    cells = [cell.strip() for cell in known.strip("|").split("|")]
    assert cells[2] == "60.0" and cells[5] == "520"
    assert cells[6] == "%.1f" % (20 * math.log10(0.52 / (2 * math.sqrt(2)) / 100e-6))
    assert float(cells[7]) == pytest.approx(60e-9 / (2 * 1000 * 1838.5) * 1e15, rel=2e-3)


# ---- tables

def test_spread_in_both_orders():
    pairs = [(3.0, "tt_27C_0v60 rng=0"), (1.0, "ss_0C_0v54 rng=0"), (5.0, "ff_70C_0v66 rng=0")]
    assert results.spread(pairs, CORNERS) == ("1.00", "3.00", "5.00")
    assert results.spread(pairs[::-1], CORNERS) == ("1.00", "3.00", "5.00")
    assert results.spread(pairs[:1], CORNERS) == ("–", "3.00", "–")


def test_conveyor_table_columns(monkeypatch):
    values = {"model_fc_%s" % suffix: [(2.5, "%s rng=%d" % (corner, rng), "extraction")
                                       for corner in CORNERS]
              for rng, suffix in ((0, "2k"), (1, "20k"))}
    monkeypatch.setattr(results, "values_of", lambda config: (values, "2026-12-24"))
    monkeypatch.setattr(results, "spec_folder", lambda config: case("model_known"))
    table = results.conveyor_table("lubfilter")
    (row,) = [line for line in table.splitlines() if line.startswith("| Z resistance")]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    # 2 kHz tt, ss, ff, then 20 kHz tt, ss, ff, source, run, the published figure
    assert cells[2:] == ["639", "637", "636", "632", "631", "630", "extraction",
                         "lubfilter model", "1204"]


def test_conveyor_table_not_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(results, "values_of", lambda config: ({}, "2026-12-24"))
    monkeypatch.setattr(results, "spec_folder", lambda config: str(tmp_path))
    table = results.conveyor_table("lubfilter")
    (row,) = [line for line in table.splitlines() if line.startswith("| voltage transfer")]
    assert row.count("not run") == 7
    assert "model bench was not run" in capsys.readouterr().err


def test_model_rows_lack_a_corner(monkeypatch):
    values = {"model_fc_%s" % suffix: [(2.5, "%s rng=%d" % (corner, rng), "extraction")
                                       for corner in CORNERS[:2]]
              for rng, suffix in ((0, "2k"), (1, "20k"))}
    monkeypatch.setattr(results, "values_of", lambda config: (values, "2026-12-24"))
    monkeypatch.setattr(results, "spec_folder", lambda config: case("model_known"))
    missing(lambda: results.agreement_table("lubfilter"), "model_fc_2k", "lacks corners")


def test_agreement_table_known(monkeypatch):
    values = {"model_fc_2k": [(2.495, "tt_27C_0v60 rng=0", "extraction"),
                              (2.49, "ss_0C_0v54 rng=0", "extraction"),
                              (12.0, "ff_70C_0v66 rng=0", "extraction")],
              "model_fc_20k": [(2.47, "%s rng=1" % corner, "extraction") for corner in CORNERS]}
    monkeypatch.setattr(results, "values_of", lambda config: (values, "2026-12-24"))
    monkeypatch.setattr(results, "spec_folder", lambda config: case("model_known"))
    table = results.agreement_table("lubfilter")
    (row,) = [line for line in table.splitlines() if line.startswith("| centre frequency")]
    cells = cells_of(row)
    # the figures from the logs, the verdict from the rows: ff at 2 kHz is over 10 %
    assert [float(cell) for cell in cells[2:8]] == pytest.approx(
        [2.495, 2.49, 2.485, 2.47, 2.465, 2.46], abs=0.006)
    assert cells[8] == "≤ 10" and cells[-1] == "**missed**"
    (row,) = [line for line in table.splitlines() if line.startswith("| band-pass centre, model")]
    assert cells_of(row)[2] == "2050"


def test_conveyor_table_missing_log(monkeypatch):
    monkeypatch.setattr(results, "values_of", lambda config: ({}, "2026-12-24"))
    monkeypatch.setattr(results, "spec_folder", lambda config: case("model_no_log"))
    missing(lambda: results.conveyor_table("lubfilter"), "command.log", "missing")


def test_main_stops_on_a_missing_log(monkeypatch, tmp_path, capsys):
    text = "# notes\n\n<!-- results:conveyor begin -->\n<!-- results:conveyor end -->\n"
    for target in results.TARGETS:
        os.makedirs(os.path.dirname(str(tmp_path / target)), exist_ok=True)
        (tmp_path / target).write_text(text)
    monkeypatch.setattr(results, "ROOT", str(tmp_path))
    monkeypatch.setattr(results, "corners_of", lambda config: dict.fromkeys(CORNERS, 0.6))
    monkeypatch.setattr(results, "values_of", lambda config: ({}, "2026-12-24"))
    monkeypatch.setattr(results, "spec_folder", lambda config: case("model_no_log"))
    assert results.main([]) == 1
    assert "command.log: missing" in capsys.readouterr().err
    # nothing is half written
    assert all((tmp_path / target).read_text() == text for target in results.TARGETS)


# ---- make recorded

def test_recorded_logs_known(monkeypatch):
    monkeypatch.setattr(results, "RECORDED_FOLDER", case("recorded_known"))
    hp = results.read_figures(results.recorded_log("hp", "tt_27C_0v60", 0), ["gain_db"])
    assert hp["gain_db"] == pytest.approx(-20.98)
    step = results.read_figures(results.recorded_log("rangestep", "tt_27C_0v60", None),
                                ["kick_down_mv", "settle_down_ms"])
    assert step == {"kick_down_mv": pytest.approx(272.7), "settle_down_ms": pytest.approx(0.863)}


def test_recorded_log_missing(monkeypatch):
    monkeypatch.setattr(results, "RECORDED_FOLDER", case("recorded_known"))
    missing(lambda: results.read_figures(results.recorded_log("hp", "ss_0C_0v54", 1),
                                         ["gain_db"]), "hp_ss_0C_0v54_rng1", "missing")
