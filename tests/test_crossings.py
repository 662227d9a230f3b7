"""Known answers for the crossings report"""

import pytest

from baltrin import crossings
from baltrin.measure import MeasurementError

LIMITS = """
[[spec]]
name = "s21"
figure = "sparam.s21_min_db"
min = 10
[[spec]]
name = "s11"
figure = "sparam.s11_max_db"
max = -7
[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = -12
stretch = true
"""


def test_parse_runs_reads_figures_and_failures():
    text = ("running sparam at ff_hot_low\n"
            "sparam ff_hot_low: trim_code=3, s21_min_db=12.5, s11_max_db=-9\n"
            "Not a sign-off. Schematic of notch; runs in build/x\n"
            "trim ss_hot: ngspice: Error: The operating point could not be simulated\n")
    runs = crossings.parse_runs(text)
    assert runs[("sparam", "ff_hot_low")] == {"trim_code": 3.0, "s21_min_db": 12.5, "s11_max_db": -9.0}
    assert runs[("trim", "ss_hot")].startswith("ngspice: Error")
    assert len(runs) == 2


def test_parse_runs_refuses_a_garbled_figure():
    with pytest.raises(MeasurementError):
        crossings.parse_runs("sparam ff_hot_low: s21_min_db=abc\n")


def test_limits_leave_out_stretch_rows():
    bounds = crossings.limits_by_figure(LIMITS)
    assert bounds == {"sparam.s21_min_db": (10, None), "sparam.s11_max_db": (None, -7)}


def test_verdicts_on_both_sides_of_each_bound():
    assert crossings.verdict(10.5, 10, None) == "met"
    assert crossings.verdict(9.5, 10, None) == "missed"
    assert crossings.verdict(-7.5, None, -7) == "met"
    assert crossings.verdict(-6.5, None, -7) == "missed"


def test_table_marks_a_miss_and_a_failed_run():
    runs = {("sparam", "ff_hot_low"): {"s21_min_db": 9.0, "s11_max_db": -12.0},
            ("trim", "ss_cold_high"): "ngspice: Error"}
    rows = crossings.table(runs, crossings.limits_by_figure(LIMITS))
    assert rows[0] == "| ss_cold_high | trim | run failed | ngspice: Error | | failed |"
    assert "| ff_hot_low | sparam | s21_min_db | 9 | at least 10 | missed |" in rows
    assert "| ff_hot_low | sparam | s11_max_db | -12 | at most -7 | met |" in rows


def test_k_at_the_trimmed_code():
    runs = {("trim", "ss_hot"): {"trim_code": 2.0, "notch_depth_db": 21.0},
            ("notch_block", "ss_hot"): {"k_est_c1": 0.5, "k_est_c2": 0.7}}
    rows = crossings.table(runs, {})
    assert rows == ["| ss_hot | notch_block | k at trimmed code 2 | 0.7 | | reported |"]
    del runs[("notch_block", "ss_hot")]["k_est_c2"]
    with pytest.raises(MeasurementError):
        crossings.table(runs, {})


def test_parse_runs_reads_a_cut_short_line_and_skips_ranges():
    text = "notch_block ss_hot: tail_ua_c0=71.5, peak=51.1..53.4, k_est_c0=0.34 and 17 more\n"
    assert crossings.parse_runs(text) == {("notch_block", "ss_hot"): {"tail_ua_c0": 71.5, "k_est_c0": 0.34}}


def test_parse_runs_refuses_an_unread_line_of_a_crossing():
    with pytest.raises(MeasurementError):
        crossings.parse_runs("sparam ff_hot_low: s21_min_db=12, oops\n")


def test_k_from_the_run_log_when_the_line_was_cut():
    runs = {("trim", "ff_cold"): {"trim_code": 6.0}, ("notch_block", "ff_cold"): {"k_est_c0": 0.8}}
    logs = {"ff_cold": crossings.log_figures("k_est_c5 = 0.81\nk_est_c6 = 0.83\nnoise here\n")}
    assert crossings.table(runs, {}, logs) == ["| ff_cold | notch_block | k at trimmed code 6 | 0.83 | | reported |"]
    with pytest.raises(MeasurementError):
        crossings.log_figures("k_est_c6 = abc\n")
