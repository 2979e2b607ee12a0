# ======================================================================
# test_measure.py
# Known answers for tools/measure.py and tools/rawfile.py
# ======================================================================
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
MEASURE = os.path.join(ROOT, "tools", "measure.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import rawfile  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILURE = re.compile(r"^measure\.py: (.+?): (.+)$")

# ngspice's Boltzmann constant and its default temperature
BOLTZMANN = 1.38064852e-23
KELVIN = 300.15


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.lines = process.stdout.splitlines()
        self.errors = process.stderr.splitlines()
        self.figures = {}
        self.failures = []
        for line in self.lines:
            figure = FIGURE.match(line)
            failure = FAILURE.match(line)
            if figure:
                self.figures[figure.group(1)] = float(figure.group(2))
            elif failure:
                self.failures.append((failure.group(1), failure.group(2)))
            else:
                raise AssertionError("unexpected output line %r" % line)


def run(bench, case, environment=None, arguments=None):
    if environment is None:
        # signoff sets the run's temperature for the post script
        environment = dict(os.environ, SIGNOFF_TEMP="27")
    if arguments is None:
        arguments = [bench, "--dir", os.path.join(CASES, case)]
    process = subprocess.run([sys.executable, MEASURE] + arguments, cwd=ROOT,
                             capture_output=True, text=True, env=environment, timeout=60)
    return Result(process)


def figures(bench, case):
    result = run(bench, case)
    assert result.code == 0, result.lines
    assert not result.failures and not result.errors
    return result.figures


def refused(bench, case, file_name, *words):
    """Run BENCH on CASE, expect a refusal naming FILE_NAME with WORDS in one reason."""
    result = run(bench, case)
    assert result.code != 0
    assert result.figures == {}, "a refused run printed figures"
    assert result.failures, result.lines
    assert result.errors == result.lines, "failure lines belong on stdout and stderr"
    named = [reason for path, reason in result.failures
             if os.path.basename(path) == file_name]
    assert any(all(word in reason for word in words) for reason in named), \
        result.failures
    return result


def near(value, expected, tolerance):
    return abs(value - expected) <= tolerance


def lowpass_db(frequency, f0, q):
    s = 1j * frequency / f0
    return 20 * math.log10(abs(1 / (1 + s / q + s * s)))


# ---- raw reader

def test_ascii_and_binary_agree():
    # ngspice wrote the same ac data both ways
    (ascii_plot,) = rawfile.read(os.path.join(CASES, "ng_biquad", "lp.raw"))
    (binary_plot,) = rawfile.read(os.path.join(CASES, "ng_biquad", "lp_binary.raw"))
    assert ascii_plot.is_complex and binary_plot.is_complex
    assert ascii_plot.points == binary_plot.points == 101
    for name in ("frequency", "vout", "vin"):
        a, b = ascii_plot.vector(name), binary_plot.vector(name)
        assert np.allclose(a, b, rtol=1e-14, atol=1e-20)


def test_names_as_ngspice_writes_them():
    (plot,) = rawfile.read(os.path.join(CASES, "ng_biquad", "bp_op.raw"))
    assert plot.names == ["v(vdd)", "v(vrange)", "v(vp)", "v(vx)", "v(vn)", "i(idd)"]
    assert plot.find("VDD") == "v(vdd)" and plot.find("idd") == "i(idd)"
    assert plot.find("v(vdd)") == "v(vdd)" and plot.find("vout") is None
    assert near(plot.vector("vdd")[0], 0.6, 1e-12)
    assert near(plot.vector("idd")[0], 65e-9, 1e-15)


def test_several_plots_in_a_file():
    # op plot first, then tran (binary); integrated noise, then the spectrum
    plots = rawfile.read(os.path.join(CASES, "ng_idd", "idd.raw"))
    assert [plot.plotname for plot in plots] == ["Operating Point", "Transient Analysis"]
    assert plots[0].points == 1 and plots[1].points > 100
    plots = rawfile.read(os.path.join(CASES, "ng_noise", "noise.raw"))
    assert [plot.plotname for plot in plots] == ["Integrated Noise",
                                                 "Noise Spectral Density Curves"]
    # ASCII, two ac plots
    plots = rawfile.read(os.path.join(CASES, "psr_order_b", "psr.raw"))
    assert len(plots) == 2 and plots[1].names[1:] == ["v(vsup)", "v(vout)"]


def test_real_ascii_from_ngspice():
    (plot,) = rawfile.read(os.path.join(CASES, "ng_offset", "offset.raw"))
    assert not plot.is_complex and plot.scale_name == "time"
    assert near(plot.scale[-1], 20e-3, 1e-12)


# ---- band-pass and low-pass

def test_bp_biquad_centre():
    # series RLC from ngspice: centre 1873 Hz, Q = 2, peak gain 0 dB; 20 points a decade
    result = figures("bp", "ng_biquad")
    assert abs(result["fc_hz"] / 1873 - 1) < 0.005
    assert near(result["peak_gain_db"], 0.0, 0.05)
    # Q from the -3 dB bandwidth: f0 / (f_high - f_low) = 2
    assert abs(result["q"] / 2.0 - 1) < 0.02


def test_hp_gain_at_ten_f_nom():
    # 0.1 s^2 / (1 + s + s^2) at 10 f_nom, from a sweep of 100 points a decade
    s = 10j
    expected = 20 * math.log10(abs(0.1 * s * s / (1 + s + s * s)))
    assert near(figures("hp", "hp_known")["gain_db"], expected, 0.01)


def test_lp_biquad_gain():
    # f_nom/10 = 200 Hz on the 2 kHz range; ASCII complex file
    expected = lowpass_db(200.0, 1873.0, 2.0)
    result = figures("lp", "ng_biquad")
    assert near(result["gain_db"], expected, 0.005)
    assert abs(10 ** ((result["gain_db"] - expected) / 20) - 1) < 0.005


def test_lp_gain_window():
    assert near(figures("lp", "lp_inside")["gain_db"], -2.5, 0.002)
    refused("lp", "lp_off", "lp.raw", "low-pass gain", "-6.02")


def test_bp_peak_on_either_edge():
    refused("bp", "bp_edge_high", "bp.raw", "peak on the sweep edge")
    refused("bp", "bp_edge_low", "bp.raw", "peak on the sweep edge")


def test_bp_needs_both_half_power_points():
    refused("bp", "bp_no_upper", "bp.raw", "no -3 dB point above")
    refused("bp", "bp_no_lower", "bp.raw", "no -3 dB point below")


# ---- supply rejection

def test_psr_follows_the_names():
    # |vsup/vout| = 1000 at f_nom/2 = 10 kHz (20 kHz range): 60 dB in either order
    for case in ("psr_order_a", "psr_order_b"):
        result = figures("psr", case)
        assert near(result["psr_db"], 60.0, 0.01)
        assert near(result["lp_gain_db"], lowpass_db(2e3, 2e4, 1 / math.sqrt(2)), 0.001)
    # traces under each other's names
    assert near(figures("psr", "psr_swapped")["psr_db"], -60.0, 0.01)


# ---- noise

def test_noise_white_resistor():
    # ngspice .noise of 100 kOhm at 27 C, 20 kHz range: 10 Hz to 200 kHz
    expected = math.sqrt(4 * BOLTZMANN * KELVIN * 1e5 * (200e3 - 10)) * 1e6
    result = figures("noise", "ng_noise")
    assert abs(result["vn_uvrms"] / expected - 1) < 1e-4
    assert near(result["lp_gain_db"], 0.0, 1e-6)


def test_noise_band_edges_off_the_grid():
    # density squared 1e-12 (1 + f/1 kHz) V^2/Hz, integrated exactly over 10 Hz .. 20 kHz
    low, high = 10.0, 20e3
    expected = math.sqrt(1e-12 * ((high - low) + (high ** 2 - low ** 2) / 2e3)) * 1e6
    # printed to 7 digits
    assert abs(figures("noise", "noise_slope")["vn_uvrms"] / expected - 1) < 1e-6


def test_noise_sweep_must_cover_the_band():
    refused("noise", "noise_narrow_low", "noise.raw", "does not cover")
    refused("noise", "noise_narrow_high", "noise.raw", "does not cover")


# ---- distortion

def test_thd_second_harmonic_from_ngspice():
    result = figures("thd", "ng_thd")
    assert near(result["thd_pct"], 1.0, 0.02)
    assert near(result["fund_db"], 20 * math.log10(0.95), 0.005)
    assert near(result["vin_vpp"], 0.300, 0.001)
    assert near(result["plate_min_v"], 0.040, 0.001)


def test_thd_second_harmonic_variable_step():
    # a 10% third harmonic in the first 40% of the record lies outside the window
    result = figures("thd", "thd_h2")
    assert near(result["thd_pct"], 1.0, 0.02)
    assert near(result["fund_db"], 20 * math.log10(0.95), 0.005)
    assert near(result["vin_vpp"], 0.300, 0.001)


def test_thd400_third_harmonic():
    result = figures("thd400", "thd400_h3")
    assert near(result["thd_pct"], 1.0, 0.02)
    assert near(result["fund_db"], 20 * math.log10(1.02), 0.005)
    assert near(result["vin_vpp"], 0.400, 0.001)


def test_plate_minimum_in_both_orders():
    # a 5 mV dip of both plates before the window must not count
    assert figures("thd", "thd_plate_p")["plate_min_v"] == pytest.approx(0.04, abs=1e-12)
    assert figures("thd", "thd_plate_n")["plate_min_v"] == pytest.approx(0.06, abs=1e-12)


def test_thd_follower_headroom():
    # least |VDS| per follower device over the measured periods; the gate-line sink's
    # 60 mV is the least, 2.32 kT/q at 27 C
    result = figures("thd", "ng_thd")
    assert near(result["vds_tail_mv"], 100.0, 0.5)
    assert near(result["vds_m1_mv"], 220.0, 0.5)
    assert near(result["vds_m2_mv"], 240.0, 0.5)
    assert near(result["vds_m3_mv"], 200.0, 0.1)
    assert near(result["vds_m4_mv"], 180.0, 0.5)
    assert near(result["vds_mr_mv"], 540.0, 0.1)
    assert near(result["vds_mrs_mv"], 60.0, 0.1)
    assert near(result["vds_min_ut"], 0.060 / (8.617333e-5 * 300.15), 0.001)
    assert near(figures("thd", "thd_h2")["vds_min_ut"], 2.3197, 0.001)


def test_thd_follower_headroom_refusals():
    refused("thd", "thd_no_follower", "thd.raw", "missing follower node vectors")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    result = run("thd", "thd_h2", environment)
    assert result.code != 0 and result.figures == {}
    assert any("SIGNOFF_TEMP" in reason for _, reason in result.failures), result.lines


def test_thd_fundamental_window():
    assert near(figures("thd", "thd_gain_inside")["fund_db"], 20 * math.log10(0.9), 0.01)
    refused("thd", "thd_gain_low", "thd.raw", "fundamental gain", "-1.41")
    refused("thd", "thd_no_vin", "thd.raw", "fundamental of vin absent")
    refused("thd", "thd_short", "thd.raw", "3 whole periods")


# ---- supply current, offset, start-up

def test_idd_settled_mean():
    # ngspice PWL: 200 nA until 10 ms, 60 to 70 nA over the settled window
    result = figures("idd", "ng_idd")
    assert near(result["idd_na"], 65.0, 0.01)
    assert near(result["ibias_na"], 20.0, 0.01)
    assert near(result["icore_na"], 45.0, 0.01)


def test_offset_settled_mean():
    # ngspice ASCII: a 20 mV kick on X decays long before the settled window
    result = figures("offset", "ng_offset")
    assert near(result["vos_mv"], 2.5, 0.001)
    assert near(result["vout_vos_mv"], -1.5, 0.001)


def test_late_reads_its_own_file():
    assert near(figures("late", "late_known")["vout_vlp_mv"], -1.5, 0.001)
    refused("late", "ng_offset", "late.raw", "missing")


def test_startup_later_condition_wins():
    # VDD reaches 90% at 0.9 ms; idd within 10% at 1 ms ln 10, vx - vp within 5 mV
    # at tau ln 10: the later of the two ends the start-up, in both orders
    ln10 = math.log(10)
    assert near(figures("startup", "startup_idd_last")["t_start_ms"], ln10 - 0.9, 0.001)
    assert near(figures("startup", "startup_gap_last")["t_start_ms"], 1.5 * ln10 - 0.9,
                0.001)


def test_psrdiv_reads_its_own_files():
    assert near(figures("psrdiv", "psrdiv_known")["psr_db"], 60.0, 0.01)
    refused("psrdiv", "psr_order_a", "psrdiv_op.raw", "missing")


def test_rangestep_known_settling():
    result = figures("rangestep", "rangestep_known")
    assert near(result["kick_up_mv"], 30.0, 0.1)
    assert near(result["kick_down_mv"], 200.0, 0.1)
    assert near(result["settle_up_ms"], 0.5 * math.log(15), 0.005)
    assert near(result["settle_down_ms"], 0.2 * math.log(100), 0.005)


def test_rangestep_needs_both_edges():
    refused("rangestep", "rangestep_one_edge", "rangestep.raw", "step up once")


def test_startup_must_settle():
    refused("startup", "startup_unsettled", "startup.raw", "not settled")


def test_startup_settles_to_its_own_offset():
    # vx - vp settles at +14 mV: within 5 mV of that at 1.5 ms ln 10, as with no offset
    result = figures("startup", "startup_offset")
    assert near(result["t_start_ms"], 1.5 * math.log(10) - 0.9, 0.001)
    refused("startup", "startup_wandering", "startup.raw", "not settled")


# ---- loop gain

def known_loop(frequency, second_pole):
    """T of tests/cases/decks/loop.inc: gm (R1 || C1 || Rin) / (1 + s R2 C2)."""
    return 100 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / second_pole))


def analytic_margin(second_pole):
    low, high = 1e3, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(known_loop(middle, second_pole)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(np.angle(known_loop(low, second_pole)))


@pytest.mark.parametrize("case, second_pole, f_nom", [("ng_loop1", 1e30, 2e3),
                                                       ("ng_loop2", 150e3, 2e4)])
def test_loop_known_margin(case, second_pole, f_nom):
    ugf, pm = analytic_margin(second_pole)
    result = figures("loop", case)
    assert near(result["pm_deg"], pm, 0.2)
    assert abs(result["ugf_hz"] / ugf - 1) < 0.005
    # 1 A into x: the driver node (R1 || C1 || Rin) divided by 1 + T
    node = 1e5 / (1 + 1j * f_nom / 1e3)
    expected = abs(node / (1 + known_loop(f_nom, second_pole))) / 1e3
    assert abs(result["zx_kohm"] / expected - 1) < 0.005


def test_loop_gain_over_the_sweep():
    # Middlebrook's combination matches T everywhere; the voltage ratio alone reads 2T + 1
    for case, second_pole in (("ng_loop1", 1e30), ("ng_loop2", 150e3)):
        frequency, loop = measure.loop_gain(measure.Run(os.path.join(CASES, case)))
        expected = known_loop(frequency, second_pole)
        assert np.max(np.abs(loop / expected - 1)) < 1e-6
        (plot,) = rawfile.read(os.path.join(CASES, case, "loop_v.raw"))
        voltage_ratio = -plot.vector("vx")[0] / plot.vector("vxf")[0]
        assert near(voltage_ratio.real, 201.0, 0.1)


def test_loop_positive_feedback_reads_negative_margin():
    # -T0/(1 + s/p) has no right-half-plane pole: it never circles -1, so the
    # margin counted past 180 degrees is negative (the crossing sits near +90)
    result = figures("loop", "loop_positive")
    assert result["t0_sign"] == -1.0
    assert near(result["pm_deg"], -89.4, 1.0)


def test_loop_inner_positive_loop_margin():
    # T = A/(1 - A G) starts at -17.4: the margin is the angle travelled past
    # 180 degrees when |T| falls through 1, found here by bisection on |T|
    def loop(f):
        forward = 400 / ((1 + 1j * f / 300) * (1 + 1j * f / 3e5))
        return forward / (1 - forward * 0.06 / (1 + 1j * f / 2e3))
    low, high = 1e3, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    angle = math.degrees(np.angle(loop(low))) % 360
    result = figures("loop", "loop_inner")
    assert result["t0_sign"] == -1.0
    # the low-frequency loop gain itself, 400/(1 - 24) at the sweep's lowest frequency
    assert near(result["t0"], loop(1.0).real, 0.2)
    assert near(result["pm_deg"], angle - 180, 0.5)
    assert abs(result["ugf_hz"] / low - 1) < 0.01


def test_loop_refusals():
    refused("loop", "loop_no_cross", "loop_v.raw", "does not fall through 1")
    refused("loop", "loop_low", "loop_v.raw", "below 1 at the lowest frequency")

    refused("loop", "loop_files_swapped", "loop_v.raw", "probe source")


# ---- operating-point guards

def test_dead_conveyor():
    result = refused("lp", "op_dead", "lp_op.raw", "|vx - vp|")
    assert any("idd" in reason for _, reason in result.failures)


def test_node_outside_the_rails():
    refused("lp", "op_rail_high", "lp_op.raw", "vn", "outside")
    refused("lp", "op_rail_low", "lp_op.raw", "vn", "outside")
    assert "gain_db" in figures("lp", "op_rail_inside")


def test_x_follows_p():
    refused("lp", "op_vxvp_negative", "lp_op.raw", "|vx - vp| = 35.0 mV")
    assert "gain_db" in figures("lp", "op_vxvp_inside")


def test_idd_window_per_range():
    # 250 nA: above 3 x 65 nA, inside 0.3 .. 3 x 200 nA; 50 nA: below 0.3 x 200 nA
    refused("lp", "op_idd_high_r0", "lp_op.raw", "idd", "rng = 0")
    assert "gain_db" in figures("lp", "op_idd_high_r1")
    refused("lp", "op_idd_low_r0", "lp_op.raw", "idd", "rng = 0")
    refused("lp", "op_idd_low_r1", "lp_op.raw", "idd", "rng = 1")


def test_range_pin():
    refused("lp", "op_range_mid", "lp_op.raw", "neither 0 nor 1")


# ---- defective files

@pytest.mark.parametrize("case, bench, file_name, words", [
    ("bad_truncated_points", "bp", "bp.raw", ("truncated", "100 of 101 points")),
    ("bad_truncated_value", "bp", "bp.raw", ("truncated", "cut mid-value")),
    ("bad_truncated_ascii", "lp", "lp.raw", ("truncated", "80 of 101 points")),
    ("bad_cut_ascii", "lp", "lp.raw", ("truncated", "cut mid-value")),
    ("bad_trailing", "bp", "bp.raw", ("garbled",)),
    ("bad_header", "bp", "bp.raw", ("garbled header", "No. Points")),
    ("bad_header_line", "bp", "bp.raw", ("garbled header", "unparsed line")),
    ("bad_nan_binary", "bp", "bp.raw", ("NaN",)),
    ("bad_nan_ascii", "lp", "lp.raw", ("NaN",)),
    ("bad_value_ascii", "lp", "lp.raw", ("garbled values", "no complex number")),
    ("bad_flags_ascii", "lp", "lp.raw", ("garbled values", "no real number")),
    ("bad_type", "lp", "lp.raw", ("wrong type",)),
    ("bad_missing_vector", "bp", "bp.raw", ("missing vector vin",)),
    ("bad_missing_file", "bp", "bp.raw", ("missing file",)),
])
def test_defective_files(case, bench, file_name, words):
    refused(bench, case, file_name, *words)


# ---- command line

def test_run_folder_from_the_environment():
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "ng_idd"))
    result = run("idd", None, environment, ["idd"])
    assert result.code == 0 and near(result.figures["idd_na"], 65.0, 0.01)


def test_no_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run("idd", None, environment, ["idd"])
    assert result.code != 0 and result.figures == {}
    assert "SIGNOFF_DIR" in result.failures[0][0]


def test_unknown_bench():
    result = run("bogus", None, None, ["bogus", "--dir", CASES])
    assert result.code != 0 and result.figures == {} and result.failures


def test_missing_run_folder():
    result = run("bp", "no_such_case")
    assert result.code != 0 and result.figures == {} and result.failures
