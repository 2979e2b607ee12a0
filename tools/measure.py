# ======================================================================
# measure.py
# Figures and guards from the lubfilter bench raw files
# ======================================================================
"""python3 tools/measure.py BENCH [--dir DIR]

Reads the raw files that the deck of BENCH wrote in DIR (default $SIGNOFF_DIR), prints
each figure as 'name = number', and refuses every figure of a run that fails a guard:
then it prints 'measure.py: <file>: <reason>' lines (stdout and stderr) and exits 1.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402

# ---- range and budgets (shared/architecture.md)
F_NOM_HZ = {0: 2000.0, 1: 20000.0}      # bench conditions: f_nom per RANGE
IDD_BUDGET_A = {0: 65e-9, 1: 200e-9}    # block table: lubfilter 65 / 200 nA
IDD_WINDOW = (0.3, 3.0)                 # guard: 0.3 to 3 times the budget
RANGE_PIN_TOLERANCE = 0.2               # bench conditions: RANGE = rng * VDD exactly

# ---- guards (shared/architecture.md, last paragraph of bench conditions)
RAIL_MARGIN_V = 0.050                   # node more than 50 mV outside the rails
VX_VP_MAX_V = 0.030                     # |V(X) - V(P)| above 30 mV
LP_GAIN_TOLERANCE_DB = 3.0              # low-pass gain at f_nom/10 off 0 dB
THD_FUNDAMENTAL_TOLERANCE_DB = 1.0      # THD fundamental off input x gain
VIN_FUNDAMENTAL_MIN_V = 0.010           # benches drive 300 or 400 mVpp; below: absent

# ---- measurement points (shared/architecture.md, bench table)
LP_POINT = 0.1                          # low-pass gain at f_nom/10
HP_POINT = 10.0                         # high-pass gain at 10 f_nom
PSR_POINT = 0.5                         # supply rejection at f_nom/2
NOISE_LOW_HZ = 10.0                     # noise band 10 Hz ...
NOISE_HIGH_FACTOR = 10.0                # ... to 10 f_nom
SETTLED_FRACTION = 0.25                 # settled window: last quarter of the record
THD_TONE_FACTOR = 0.1                   # THD tone at f_nom/10
THD_RECORD_FRACTION = 0.5               # THD window inside the last half
THD_MIN_PERIODS = 4
THD_POINTS_PER_PERIOD = 1024            # at least 64; more keeps resampling aliases low
THD_HARMONICS = range(2, 10)            # harmonics 2 to 9
STARTUP_VDD_FRACTION = 0.9              # start-up clock starts at VDD 90%
STARTUP_VX_VP_V = 0.005                 # X - P within 5 mV of its settled value
STARTUP_IDD_FRACTION = 0.1              # I(VDD) within 10% of idle

# frequency sweeps may miss a band edge by rounding only
EDGE_TOLERANCE = 1e-6
# the probe source of run V sets vxf - vx = 1, of run I vxf - vx = 0
PROBE_TOLERANCE_V = 1e-6

# range step: settled once V(VOUT) - V(VLP) stays within this band of its final value
RANGE_STEP_BAND_V = 2e-3

COMMON = ("vdd", "vrange", "vp", "vx", "vn", "idd")
BENCHES = ("bp", "lp", "hp", "psr", "noise", "thd", "thd400", "idd", "offset", "loop",
           "startup", "late", "psrdiv", "rangestep")


class Refusal(Exception):
    """A figure refused, with the file that shows why."""

    def __init__(self, path, reason):
        super().__init__(reason)
        self.path = path
        self.reason = reason


class Run:
    """Raw files of one run folder, and the guard failures met so far."""

    def __init__(self, folder):
        self.folder = folder
        self.failures = []
        self.cache = {}

    def path(self, name):
        return os.path.join(self.folder, name)

    def fail(self, name, reason):
        self.failures.append((self.path(name), reason))

    def plot(self, name, kind, vectors):
        """Last plot of file NAME of KIND (op, ac, tran, noise) holding all VECTORS."""
        path = self.path(name)
        if path not in self.cache:
            try:
                self.cache[path] = rawfile.read(path)
            except rawfile.RawError as error:
                raise Refusal(path, str(error))
        plots = self.cache[path]
        try:
            holding = [plot for plot in plots
                       if all(plot.find(vector) is not None for vector in vectors)]
        except rawfile.RawError as error:
            raise Refusal(path, str(error))
        if not holding:
            best = max(plots, key=lambda plot: sum(plot.find(v) is not None for v in vectors))
            missing = [vector for vector in vectors if best.find(vector) is None]
            raise Refusal(path, "missing vector %s" % ", ".join(missing))
        fitting = [plot for plot in holding if _kind_matches(plot, kind)]
        if not fitting:
            plot = holding[-1]
            raise Refusal(path, "wrong type, plot '%s' (%s, scale %s, %d points) is no %s data"
                          % (plot.plotname, " ".join(plot.flags), plot.scale_name,
                             plot.points, kind))
        plot = fitting[-1]
        scale = plot.scale
        if kind in ("ac", "noise"):
            if plot.points < 2 or np.any(scale <= 0) or np.any(np.diff(scale) <= 0):
                raise Refusal(path, "frequency not positive and rising")
        if kind == "tran":
            if plot.points < 2 or np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
                raise Refusal(path, "time not rising")
        return plot


def _kind_matches(plot, kind):
    if kind == "op":
        return plot.points == 1 and not plot.is_complex
    if kind == "ac":
        return plot.is_complex and plot.scale_name == "frequency"
    if kind == "noise":
        return not plot.is_complex and plot.scale_name == "frequency"
    if kind == "tran":
        return not plot.is_complex and plot.scale_name == "time"
    raise ValueError(kind)


# ---- helpers

def window_mean(time, values, start):
    """Time-weighted mean of VALUES from START to the end of the record."""
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def settled_start(time):
    return time[-1] - SETTLED_FRACTION * (time[-1] - time[0])


def at_frequency(run, name, frequency, values, target, what):
    """VALUES interpolated linearly in log f at TARGET; refuses outside the sweep."""
    low, high = frequency[0], frequency[-1]
    if target < low * (1 - EDGE_TOLERANCE) or target > high * (1 + EDGE_TOLERANCE):
        raise Refusal(run.path(name), "sweep %.4g to %.4g Hz misses %s at %.4g Hz"
                      % (low, high, what, target))
    return float(np.interp(math.log(target), np.log(frequency), values))


def decibels(run, name, numerator, denominator, what):
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.abs(numerator) / np.abs(denominator)
        result = 20 * np.log10(ratio)
    if not np.all(np.isfinite(result)):
        raise Refusal(run.path(name), "%s has a zero or infinite point" % what)
    return result


# ---- operating point and its guards

def operating_point(run, name, values):
    """Range and guards from the common vectors VALUES (name -> number) of file NAME."""
    vdd = values["vdd"]
    if not vdd > 0:
        raise Refusal(run.path(name), "vdd %.4g V is not positive" % vdd)
    ratio = values["vrange"] / vdd
    rng = int(round(ratio))
    if rng not in (0, 1) or abs(ratio - rng) > RANGE_PIN_TOLERANCE:
        raise Refusal(run.path(name), "vrange/vdd = %.3f is neither 0 nor 1" % ratio)
    for node in ("vp", "vx", "vn"):
        level = values[node]
        if level < -RAIL_MARGIN_V or level > vdd + RAIL_MARGIN_V:
            run.fail(name, "%s = %.4f V is more than %.0f mV outside 0 .. %.3f V"
                     % (node, level, RAIL_MARGIN_V * 1e3, vdd))
    gap = values["vx"] - values["vp"]
    if abs(gap) > VX_VP_MAX_V:
        run.fail(name, "|vx - vp| = %.1f mV exceeds %.0f mV"
                 % (abs(gap) * 1e3, VX_VP_MAX_V * 1e3))
    budget = IDD_BUDGET_A[rng]
    low, high = IDD_WINDOW[0] * budget, IDD_WINDOW[1] * budget
    if not low <= values["idd"] <= high:
        run.fail(name, "idd = %.4g nA is outside %.4g .. %.4g nA (rng = %d)"
                 % (values["idd"] * 1e9, low * 1e9, high * 1e9, rng))
    return rng


def op_file(run, bench):
    name = "%s_op.raw" % bench
    plot = run.plot(name, "op", COMMON)
    values = {vector: float(plot.vector(vector)[0]) for vector in COMMON}
    return operating_point(run, name, values)


def op_tran(run, name, plot):
    time = plot.scale
    start = settled_start(time)
    values = {vector: window_mean(time, plot.vector(vector), start) for vector in COMMON}
    return operating_point(run, name, values), values


def lowpass_gain(run, name, rng):
    plot = run.plot(name, "ac", ("vout", "vin"))
    gain = decibels(run, name, plot.vector("vout"), plot.vector("vin"), "vout/vin")
    target = LP_POINT * F_NOM_HZ[rng]
    value = at_frequency(run, name, plot.scale, gain, target, "f_nom/10")
    if abs(value) > LP_GAIN_TOLERANCE_DB:
        run.fail(name, "low-pass gain %.2f dB at %.4g Hz is more than %.0f dB off 0 dB"
                 % (value, target, LP_GAIN_TOLERANCE_DB))
    return value


# ---- benches

def bench_bp(run):
    rng = op_file(run, "bp")
    name = "bp.raw"
    plot = run.plot(name, "ac", ("vout", "vin"))
    gain = decibels(run, name, plot.vector("vout"), plot.vector("vin"), "vout/vin")
    peak = int(np.argmax(gain))
    if peak == 0 or peak == len(gain) - 1:
        raise Refusal(run.path(name), "peak on the sweep edge (%.4g Hz)" % plot.scale[peak])
    x = np.log(plot.scale[peak - 1:peak + 2])
    y = gain[peak - 1:peak + 2]
    curve, slope, offset = np.polyfit(x - x[1], y, 2)
    if not curve < 0:
        raise Refusal(run.path(name), "flat peak at %.4g Hz" % plot.scale[peak])
    shift = -slope / (2 * curve)
    centre = math.exp(x[1] + shift)
    top = offset - slope * slope / (4 * curve)
    low = half_power(run, name, plot.scale[peak::-1], gain[peak::-1] - top, "below")
    high = half_power(run, name, plot.scale[peak:], gain[peak:] - top, "above")
    return [("fc_hz", centre), ("peak_gain_db", top), ("q", centre / (high - low))], rng


def bench_hp(run):
    rng = op_file(run, "hp")
    name = "hp.raw"
    plot = run.plot(name, "ac", ("vout", "vin"))
    gain = decibels(run, name, plot.vector("vout"), plot.vector("vin"), "vout/vin")
    value = at_frequency(run, name, plot.scale, gain, HP_POINT * F_NOM_HZ[rng], "10 f_nom")
    return [("gain_db", value)], rng


def half_power(run, name, frequency, drop, side):
    """First frequency from the peak outward where DROP (dB) falls through -3.01 dB."""
    level = -10 * math.log10(2)
    below = np.nonzero(drop < level)[0]
    if len(below) == 0:
        raise Refusal(run.path(name), "no -3 dB point %s the peak within the sweep" % side)
    k = below[0]
    share = (drop[k - 1] - level) / (drop[k - 1] - drop[k])
    logf = math.log(frequency[k - 1]) + share * (math.log(frequency[k]) -
                                                 math.log(frequency[k - 1]))
    return math.exp(logf)


def bench_lp(run):
    rng = op_file(run, "lp")
    return [("gain_db", lowpass_gain(run, "lp.raw", rng))], rng


def bench_psr(run, bench="psr"):
    rng = op_file(run, bench)
    name = bench + ".raw"
    plot = run.plot(name, "ac", ("vout", "vsup"))
    rejection = decibels(run, name, plot.vector("vsup"), plot.vector("vout"), "vsup/vout")
    psr = at_frequency(run, name, plot.scale, rejection, PSR_POINT * F_NOM_HZ[rng],
                       "f_nom/2")
    return [("psr_db", psr), ("lp_gain_db", lowpass_gain(run, bench + "_lp.raw", rng))], rng


def bench_noise(run):
    rng = op_file(run, "noise")
    name = "noise.raw"
    plot = run.plot(name, "noise", ("onoise_spectrum",))
    frequency = plot.scale
    density = plot.vector("onoise_spectrum")
    low, high = NOISE_LOW_HZ, NOISE_HIGH_FACTOR * F_NOM_HZ[rng]
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or \
            frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise Refusal(run.path(name), "sweep %.4g to %.4g Hz does not cover %.4g to %.4g Hz"
                      % (frequency[0], frequency[-1], low, high))
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    p = np.concatenate(([np.interp(low, frequency, power)], power[inside],
                        [np.interp(high, frequency, power)]))
    total = float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(f)))
    figures = [("vn_uvrms", math.sqrt(total) * 1e6),
               ("lp_gain_db", lowpass_gain(run, "noise_lp.raw", rng))]
    return figures, rng


def thd_of(time, vout, vin, rng):
    """THD of VOUT in % (harmonics 2 to 9 of the tone at f_nom/10), over whole periods in
    the last part of the record, resampled on a uniform grid; the fundamentals of VOUT and
    VIN and the window's start. ValueError when the record is too short or VIN holds no
    tone."""
    period = 1 / (THD_TONE_FACTOR * F_NOM_HZ[rng])
    span = THD_RECORD_FRACTION * (time[-1] - time[0])
    periods = int(math.floor(span / period * (1 + 1e-9)))
    if periods < THD_MIN_PERIODS:
        raise ValueError("last half of the record holds %d whole periods of %.4g Hz, fewer "
                         "than %d" % (periods, 1 / period, THD_MIN_PERIODS))
    start = time[-1] - periods * period
    count = periods * THD_POINTS_PER_PERIOD
    grid = start + np.arange(count) * (period / THD_POINTS_PER_PERIOD)

    def amplitudes(values):
        spectrum = np.fft.rfft(np.interp(grid, time, values))
        return 2 * np.abs(spectrum) / count

    out = amplitudes(vout)
    source = amplitudes(vin)
    fundamental_out = out[periods]
    fundamental_in = source[periods]
    if fundamental_in < VIN_FUNDAMENTAL_MIN_V:
        raise ValueError("fundamental of vin absent (%.3g V at %.4g Hz)"
                         % (fundamental_in, 1 / period))
    if not fundamental_out > 0:
        raise ValueError("fundamental of vout absent")
    harmonics = math.sqrt(sum(out[k * periods] ** 2 for k in THD_HARMONICS))
    return 100 * harmonics / fundamental_out, fundamental_out, fundamental_in, start


def bench_thd(run, bench):
    name = "%s.raw" % bench
    plot = run.plot(name, "tran", ("vout", "vin", "vplate_p", "vplate_n") + COMMON)
    rng, _ = op_tran(run, name, plot)
    try:
        thd_pct, fundamental_out, fundamental_in, start = thd_of(plot.scale,
                                                                 plot.vector("vout"),
                                                                 plot.vector("vin"), rng)
    except ValueError as error:
        raise Refusal(run.path(name), str(error))
    time = plot.scale
    fund_db = 20 * math.log10(fundamental_out / fundamental_in)
    if abs(fund_db) > THD_FUNDAMENTAL_TOLERANCE_DB:
        run.fail(name, "fundamental gain %.2f dB misses 0 dB by more than %.0f dB"
                 % (fund_db, THD_FUNDAMENTAL_TOLERANCE_DB))
    inside = time >= start
    plate = math.inf
    for vector in ("vplate_p", "vplate_n"):
        values = plot.vector(vector)
        edge = float(np.interp(start, time, values))
        plate = min(plate, edge, float(np.min(values[inside])))
    result = [("thd_pct", thd_pct), ("fund_db", fund_db),
              ("vin_vpp", 2 * fundamental_in), ("plate_min_v", plate)]
    if bench == "thd":
        result += follower_headroom(run, name, plot, inside)
    return result, rng


# follower devices and their |VDS| from the saved nodes: source S, gate line VG,
# mirror node D2, output H
FOLLOWER_VDS = (
    ("tail", lambda v: v["vdd"] - v["vs"]),
    ("m1", lambda v: v["vs"] - v["vh"]),
    ("m2", lambda v: v["vs"] - v["vd2"]),
    ("m3", lambda v: v["vd2"]),
    ("m4", lambda v: v["vh"]),
    ("mr", lambda v: v["vdd"] - v["vg"]),
    ("mrs", lambda v: v["vg"]),
)
BOLTZMANN_OVER_Q = 8.617333e-5     # V/K


def follower_headroom(run, name, plot, inside):
    """Least |VDS| of each follower device over the measured periods, in mV, and the
    least of them in units of kT/q at the run's temperature (SIGNOFF_TEMP)."""
    vectors = {key: plot.vector(key) for key in ("vdd", "vs", "vg", "vd2", "vh")
               if plot.find(key) is not None}
    if len(vectors) < 5:
        raise Refusal(run.path(name), "missing follower node vectors (vs, vg, vd2, vh)")
    least = {device: float(np.min(vds(vectors)[inside])) for device, vds in FOLLOWER_VDS}
    figures = [("vds_%s_mv" % device, value * 1e3) for device, value in least.items()]
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise Refusal(run.path(name), "SIGNOFF_TEMP is not set: no thermal voltage for the "
                      "follower's headroom")
    thermal = BOLTZMANN_OVER_Q * (float(temperature) + 273.15)
    figures.append(("vds_min_ut", min(least.values()) / thermal))
    return figures


def bench_idd(run):
    name = "idd.raw"
    plot = run.plot(name, "tran", ("ibias",) + COMMON)
    rng, values = op_tran(run, name, plot)
    bias = window_mean(plot.scale, plot.vector("ibias"), settled_start(plot.scale))
    return [("idd_na", values["idd"] * 1e9), ("ibias_na", bias * 1e9),
            ("icore_na", (values["idd"] - bias) * 1e9)], rng


def rest_offsets(run, name):
    """V(X) - V(P) and V(VOUT) - V(VLP) over the settled window of a record at rest."""
    plot = run.plot(name, "tran", ("vout", "vlp") + COMMON)
    rng, values = op_tran(run, name, plot)
    start = settled_start(plot.scale)
    vout = window_mean(plot.scale, plot.vector("vout") - plot.vector("vlp"), start)
    return (values["vx"] - values["vp"]) * 1e3, vout * 1e3, rng


def bench_offset(run):
    vos, vout, rng = rest_offsets(run, "offset.raw")
    return [("vos_mv", vos), ("vout_vos_mv", vout)], rng


def bench_late(run):
    # VCM arrives late with an offset planted at XF: VOUT must come back to VLP
    _, vout, rng = rest_offsets(run, "late.raw")
    return [("vout_vlp_mv", vout)], rng


def bench_rangestep(run):
    """Kick and settling of V(VOUT) - V(VLP) after RANGE steps up, then down."""
    name = "rangestep.raw"
    plot = run.plot(name, "tran", ("vout", "vlp") + COMMON)
    rng, _ = op_tran(run, name, plot)
    time = plot.scale
    high = plot.vector("vrange") > plot.vector("vdd") / 2
    edges = np.nonzero(high[1:] != high[:-1])[0] + 1
    if len(edges) != 2 or not high[edges[0]] or high[edges[1]]:
        raise Refusal(run.path(name), "RANGE does not step up once and then down once")
    error = plot.vector("vout") - plot.vector("vlp")
    figures = []
    bounds = (edges[0], edges[1], len(time))
    for label, start, stop in (("up", bounds[0], bounds[1]), ("down", bounds[1], bounds[2])):
        segment = time[start:stop]
        final_from = segment[0] + 0.8 * (segment[-1] - segment[0])
        final = window_mean(segment, error[start:stop], final_from)
        excess = np.abs(error[start:stop] - final)
        late = last_excess(segment, excess - RANGE_STEP_BAND_V)
        if late is not None and late >= final_from:
            raise Refusal(run.path(name), "not settled after the %s step within its "
                          "segment" % label)
        settle = 0.0 if late is None else late - segment[0]
        figures += [("kick_%s_mv" % label, np.max(excess) * 1e3),
                    ("settle_%s_ms" % label, settle * 1e3)]
    return figures, rng


def last_excess(time, excess):
    """Last time EXCESS is above zero, interpolated to its fall; None if never."""
    above = np.nonzero(excess > 0)[0]
    if len(above) == 0:
        return None
    last = above[-1]
    if last == len(time) - 1:
        return float(time[-1])
    a, b = excess[last], excess[last + 1]
    return float(time[last] + (time[last + 1] - time[last]) * a / (a - b))


def bench_startup(run):
    name = "startup.raw"
    plot = run.plot(name, "tran", COMMON)
    rng, values = op_tran(run, name, plot)
    time = plot.scale
    start = settled_start(time)
    vdd = plot.vector("vdd")
    level = STARTUP_VDD_FRACTION * values["vdd"]
    reached = np.nonzero(vdd >= level)[0]
    if len(reached) == 0 or reached[0] == 0:
        raise Refusal(run.path(name), "vdd does not rise through %.3f V" % level)
    first = reached[0]
    t90 = float(np.interp(level, vdd[first - 1:first + 1], time[first - 1:first + 1]))
    idle = values["idd"]
    # a part's own offset is no failure to start: X - P against its settled value
    settled_gap = values["vx"] - values["vp"]
    gap = np.abs(plot.vector("vx") - plot.vector("vp") - settled_gap) - STARTUP_VX_VP_V
    drift = np.abs(plot.vector("idd") - idle) - STARTUP_IDD_FRACTION * abs(idle)
    times = [t for t in (last_excess(time, gap), last_excess(time, drift)) if t is not None]
    if not times:
        raise Refusal(run.path(name), "no start-up transient, settled from the first point")
    settled = max(times)
    if settled >= start:
        raise Refusal(run.path(name), "not settled at %.4g ms, inside the settled window "
                      "from %.4g ms" % (settled * 1e3, start * 1e3))
    return [("t_start_ms", max(0.0, settled - t90) * 1e3)], rng


def loop_gain(run):
    """Frequency and loop gain T from the two probe runs."""
    plot_v = run.plot("loop_v.raw", "ac", ("vx", "vxf"))
    plot_i = run.plot("loop_i.raw", "ac", ("vx", "vxf", "ip"))
    frequency = plot_v.scale
    if plot_i.points != plot_v.points or \
            not np.allclose(plot_i.scale, frequency, rtol=1e-9, atol=0):
        raise Refusal(run.path("loop_i.raw"), "frequencies differ from loop_v.raw")
    vx, vxf = plot_v.vector("vx"), plot_v.vector("vxf")
    if np.max(np.abs(vxf - vx - 1)) > PROBE_TOLERANCE_V:
        raise Refusal(run.path("loop_v.raw"), "vxf - vx is not the 1 V of the probe source")
    if np.max(np.abs(plot_i.vector("vxf") - plot_i.vector("vx"))) > PROBE_TOLERANCE_V:
        raise Refusal(run.path("loop_i.raw"), "vxf - vx is not 0; probe source not at 0")
    ip = plot_i.vector("ip")
    if np.any(vxf == 0) or np.any(ip == 0):
        raise Refusal(run.path("loop_i.raw"), "zero probe response")
    # run V: Tv = -v(x)/v(xf); run I: the probe carries -ip from x into xf,
    # the driver delivers -ip - 1 into x, and Ti = -(driver current)/(load current)
    tv = -vx / vxf
    ti = -(ip + 1) / ip
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def loop_phase(loop):
    """Phase of T in degrees, unwrapped from its low-frequency value, which is taken as
    180 where T starts negative and 0 where it starts positive."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    start = 180.0 if np.real(loop[0]) < 0 else 0.0
    return phase - 360.0 * np.round((phase[0] - start) / 360.0)


def bench_loop(run):
    rng = op_file(run, "loop")
    frequency, loop = loop_gain(run)
    name = "loop_v.raw"
    magnitude = np.abs(loop)
    if magnitude[0] < 1:
        raise Refusal(run.path(name), "|T| = %.3g below 1 at the lowest frequency"
                      % magnitude[0])
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise Refusal(run.path(name), "|T| does not fall through 1 within the sweep")
    k = falls[0]
    logf = np.log(frequency[k:k + 2])
    logm = np.log(magnitude[k:k + 2])
    share = logm[0] / (logm[0] - logm[1])
    ugf = math.exp(logf[0] + share * (logf[1] - logf[0]))
    # The Z output closes a second loop through P, inside the one broken at XF.
    # Where that inner loop's gain exceeds 1 at low frequency, T starts on the
    # negative real axis left of -1 and the open loop has one right-half-plane
    # pole; the closed loop is then stable only if T circles -1 once
    # counter-clockwise, so the margin is the phase travelled past 180 degrees.
    # With T positive at low frequency the margin is the usual 180 + phase.
    inner = np.real(loop[0]) < 0
    phase = loop_phase(loop)
    crossing = phase[k] + share * (phase[k + 1] - phase[k])
    pm = crossing - 180 if inner else 180 + crossing
    name = "loop_z.raw"
    plot = run.plot(name, "ac", ("vx",))
    impedance = np.abs(plot.vector("vx"))
    if np.any(impedance <= 0):
        raise Refusal(run.path(name), "vx has a zero point")
    zx = math.exp(at_frequency(run, name, plot.scale, np.log(impedance), F_NOM_HZ[rng],
                               "f_nom"))
    return [("pm_deg", pm), ("ugf_hz", ugf), ("zx_kohm", zx / 1e3),
            ("t0_sign", -1.0 if inner else 1.0), ("t0", float(np.real(loop[0])))], rng


def measure(bench, folder):
    """Figures of BENCH in FOLDER, and the failures; figures are empty on any failure."""
    run = Run(folder)
    try:
        if bench in ("thd", "thd400"):
            figures, _ = bench_thd(run, bench)
        elif bench in ("psr", "psrdiv"):
            figures, _ = bench_psr(run, bench)
        else:
            figures, _ = globals()["bench_" + bench](run)
    except Refusal as refusal:
        run.failures.append((refusal.path, refusal.reason))
    except (ArithmeticError, ValueError, IndexError) as error:
        # a safety net: data that slipped past the checks above still gives a refusal line
        run.failures.append((folder, "cannot compute %s figures (%s)" % (bench, error)))
    if run.failures:
        return [], run.failures
    for figure, value in figures:
        if not math.isfinite(value):
            run.failures.append((folder, "%s is not finite" % figure))
    return ([] if run.failures else figures), run.failures


def main(arguments):
    usage = "usage is measure.py BENCH [--dir DIR] with BENCH one of %s" % ", ".join(BENCHES)
    folder = os.environ.get("SIGNOFF_DIR")
    words = list(arguments)
    if "--dir" in words:
        where = words.index("--dir")
        if where + 1 >= len(words):
            return refuse([("--dir", "no folder given; " + usage)])
        folder = words[where + 1]
        del words[where:where + 2]
    if len(words) != 1 or words[0] not in BENCHES:
        return refuse([(" ".join(words) or "BENCH", usage)])
    if not folder:
        return refuse([("SIGNOFF_DIR", "neither --dir nor $SIGNOFF_DIR names the run folder")])
    if not os.path.isdir(folder):
        return refuse([(folder, "run folder missing")])
    figures, failures = measure(words[0], folder)
    if failures:
        return refuse(failures)
    for figure, value in figures:
        print("%s = %.7g" % (figure, value))
    return 0


def refuse(failures):
    for path, reason in failures:
        line = "measure.py: %s: %s" % (path, reason)
        print(line)
        print(line, file=sys.stderr)
    sys.stdout.flush()
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
