# ======================================================================
# test_sweeps.py
# Known answers for tools/sweeps.py
# ======================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import sweeps  # noqa: E402


def bench_text():
    with open(os.path.join(ROOT, "benches", "thd.sp")) as handle:
        return handle.read()


def test_crossing_interpolates_in_log_thd():
    # 0.5 % at 400 mVpp and 2 % at 500 mVpp: 1 % lies halfway in log THD
    points = [(300, 0.2), (400, 0.5), (500, 2.0), (600, 5.0)]
    assert sweeps.crossing(points) == pytest.approx(450.0)


def test_crossing_absent_and_at_start():
    assert sweeps.crossing([(50, 0.01), (600, 0.9)]) is None
    assert sweeps.crossing([(50, 1.5), (600, 3.0)]) == 50


def test_model_deck_swaps_the_filter_for_the_model():
    deck = sweeps.model_deck(bench_text(), "/h.spice", "/c.mod", 0.25)
    lines = deck.splitlines()
    assert ".param amp=0.25" in lines
    assert any(line.startswith("ndut ") and line.endswith("lubfilter_model") for line in lines)
    assert any("sin(0 {amp} {fsig})" in line for line in lines)
    assert "write thd.raw v(vout) v(vin)" in lines
    assert "xdut" not in deck.lower() and ".nodeset" not in deck.lower()
    assert any(line.startswith("pre_osdi ") for line in lines)


def test_model_deck_refuses_another_stimulus():
    text = bench_text().replace("sin(0 0.15 {fsig})", "sin(0 0.2 {fsig})")
    with pytest.raises(sweeps.SweepError):
        sweeps.model_deck(text, "/h.spice", "/c.mod", 0.25)
