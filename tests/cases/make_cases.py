# ======================================================================
# make_cases.py
# Generates every raw file under tests/cases
# ======================================================================
"""python3 tests/cases/make_cases.py

Writes each case folder of tests/cases (one run folder per case): the ngspice cases by
running the decks in tests/cases/decks, the others with numpy, and the defective files
by cutting or editing ngspice's own output. Every .raw file under tests/cases comes from
this script; rerun it after changing it and commit its output with it.
"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
DECKS = os.path.join(HERE, "decks")
SEED = 20240601

# vectors ngspice writes as i(name); the rest as v(name)
CURRENTS = {"idd", "ibias", "ip"}


# ---- raw writer (the layout ngspice writes)

def stored_name(name):
    if name in ("time", "frequency") or name.endswith("_spectrum"):
        return name
    return ("i(%s)" if name in CURRENTS else "v(%s)") % name


def stored_type(name):
    if name in ("time", "frequency"):
        return name
    if name.endswith("_spectrum"):
        return "voltage-density"
    return "current" if name in CURRENTS else "voltage"


def plot_text(plotname, columns, is_complex, ascii_values):
    """One plot: header and values; COLUMNS is a list of (name, array), scale first."""
    points = len(columns[0][1])
    lines = ["Title: make_cases.py", "Date: Sat Jun  1 00:00:00  2024",
             "Plotname: %s" % plotname, "Flags: %s" % ("complex" if is_complex else "real"),
             "No. Variables: %d" % len(columns), "No. Points: %d" % points, "Variables:"]
    for index, (name, _) in enumerate(columns):
        extra = " grid=3" if name == "frequency" else ""
        lines.append("\t%d\t%s\t%s%s" % (index, stored_name(name), stored_type(name), extra))
    table = np.array([np.asarray(values, dtype=complex if is_complex else float)
                      for _, values in columns]).T
    if not ascii_values:
        lines.append("Binary:")
        head = ("\n".join(lines) + "\n").encode("ascii")
        if is_complex:
            flat = np.empty((points, len(columns), 2))
            flat[:, :, 0] = table.real
            flat[:, :, 1] = table.imag
            return head + flat.astype("<f8").tobytes()
        return head + table.astype("<f8").tobytes()
    lines.append("Values:")

    def text(value):
        if is_complex:
            return "%.15e,%.15e" % (value.real, value.imag)
        return "%.15e" % value

    for point in range(points):
        lines.append(" %d\t%s" % (point, text(table[point, 0])))
        lines.extend("\t%s" % text(value) for value in table[point, 1:])
        lines.append("")
    return ("\n".join(lines) + "\n").encode("ascii")


def write_raw(path, plots, ascii_values=False):
    """PLOTS: list of (plotname, columns, is_complex)."""
    with open(path, "wb") as handle:
        for plotname, columns, is_complex in plots:
            handle.write(plot_text(plotname, columns, is_complex, ascii_values))


def folder(name):
    path = os.path.join(HERE, name)
    if os.path.isdir(path):
        shutil.rmtree(path)
    os.makedirs(path)
    return path


# ---- building blocks

def op_columns(vdd=0.6, rng=0, vp=0.3, vx=0.301, vn=0.3, idd=65e-9, vrange=None):
    if vrange is None:
        vrange = rng * vdd
    return [("vdd", [vdd]), ("vrange", [vrange]), ("vp", [vp]), ("vx", [vx]),
            ("vn", [vn]), ("idd", [idd])]


def write_op(path, **levels):
    write_raw(path, [("Operating Point", op_columns(**levels), False)])


def sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def biquad(frequency, f0, q):
    """Low-pass and band-pass of a second-order section, unit gains."""
    s = 1j * frequency / f0
    denominator = 1 + s / q + s * s
    return 1 / denominator, (s / q) / denominator


def write_ac(path, frequency, columns, ascii_values=False):
    write_raw(path, [("AC Analysis", [("frequency", frequency)] + columns, True)],
              ascii_values)


def write_lowpass(path, rng, scale=1.0, ascii_values=False):
    """Low-pass with its pole at f_nom, Q = 0.7071, times SCALE."""
    frequency = sweep(10, 1e6, 20)
    lowpass, _ = biquad(frequency, 2000.0 * 10 ** rng, 1 / math.sqrt(2))
    vin = np.ones_like(frequency, dtype=complex)
    write_ac(path, frequency, [("vout", scale * lowpass), ("vin", vin)], ascii_values)


def common_tran(time, rng=0, vdd=0.6, vos=1e-3, idd=65e-9):
    flat = np.ones_like(time)
    return [("vdd", vdd * flat), ("vrange", rng * vdd * flat), ("vp", vdd / 2 * flat),
            ("vx", (vdd / 2 + vos) * flat), ("vn", vdd / 2 * flat), ("idd", idd * flat)]


def uneven_time(stop, step, generator):
    """Variable steps between 0.5 and 1.5 x STEP, ending exactly at STOP."""
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.2) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.concatenate((time, [stop]))


# ---- ngspice cases

NGSPICE_CASES = ("biquad", "noise", "thd", "idd", "offset", "loop1", "loop2")


def run_decks():
    for deck in NGSPICE_CASES:
        path = folder("ng_" + deck)
        result = subprocess.run(["ngspice", "-b", os.path.join(DECKS, deck + ".cir")],
                                cwd=path, capture_output=True, text=True)
        if result.returncode != 0 or "rror" in result.stdout + result.stderr:
            sys.exit("make_cases.py: ngspice failed on %s.cir:\n%s%s"
                     % (deck, result.stdout[-2000:], result.stderr[-2000:]))


# ---- numpy cases

def make_thd(name, bench="thd", rng=0, amplitude=0.15, gain=0.95, harmonic=2,
             level=0.01, periods=9, per_period=120, plate_p=0.04, plate_n=0.07,
             vin_tone=True, follower=True):
    """Tone at f_nom/10 with one harmonic; a 10% third harmonic that has died out before
    the last half of the record must not count."""
    path = folder(name)
    generator = np.random.default_rng(SEED)
    tone = 200.0 * 10 ** rng
    period = 1 / tone
    time = uneven_time(periods * period, period / per_period, generator)
    phase = 2 * math.pi * tone * time
    early = np.clip(1 - time / (0.4 * periods * period), 0, None)
    vin = 0.3 + (amplitude * np.sin(phase) if vin_tone else 0 * time)
    out = gain * amplitude
    vout = 0.3 + out * (np.sin(phase) + level * np.sin(harmonic * phase + 0.7)
                        + 0.1 * early * np.sin(3 * phase))
    # plates clipped flat at their minimum; both dip to 5 mV before the window
    vplate_p = np.maximum(plate_p, 0.3 + 0.3 * np.sin(phase))
    vplate_n = np.maximum(plate_n, 0.3 - 0.3 * np.sin(phase))
    early_dip = np.abs(time - 0.1 * periods * period) < 0.02 * period
    vplate_p[early_dip] = 0.005
    vplate_n[early_dip] = 0.005
    columns = [("time", time), ("vout", vout), ("vin", vin), ("vplate_p", vplate_p),
               ("vplate_n", vplate_n)] + common_tran(time, rng)
    if bench == "thd" and follower:
        # follower nodes as in the ngspice case: least |VDS| 60 mV, on the gate-line sink
        columns += [("vs", 0.47 + 0.03 * np.sin(phase)), ("vh", 0.2 - 0.02 * np.sin(phase)),
                    ("vd2", 0.2 + 0 * time), ("vg", 0.06 + 0 * time)]
    write_raw(os.path.join(path, bench + ".raw"), [("Transient Analysis", columns, False)])


def make_psr():
    """Supply-to-output gain 1e-3 x f/10 kHz: psr_db = 60 dB exactly at 10 kHz (rng = 1)."""
    frequency = sweep(13, 1.3e6, 10)
    vsup = 0.5 * np.exp(0.2j) * np.ones_like(frequency)
    vout = 0.5e-3 * (frequency / 1e4) * np.exp(-0.9j)
    for name, columns, ascii_values in (
            ("psr_order_a", [("vout", vout), ("vsup", vsup)], False),
            ("psr_order_b", [("vsup", vsup), ("vout", vout)], True),
            ("psr_swapped", [("vout", vsup), ("vsup", vout)], False)):
        path = folder(name)
        write_op(os.path.join(path, "psr_op.raw"), rng=1, idd=200e-9)
        plots = [("AC Analysis", [("frequency", frequency), ("vout", vout)], True),
                 ("AC Analysis", [("frequency", frequency)] + columns, True)]
        if name != "psr_order_b":
            plots = plots[1:]
        write_raw(os.path.join(path, "psr.raw"), plots, ascii_values)
        write_lowpass(os.path.join(path, "psr_lp.raw"), 1)


def make_noise():
    """Density squared linear in f, band edges off the grid (rng = 0: 10 Hz to 20 kHz)."""
    frequency = sweep(3, 3e6, 7)
    power = 1e-12 * (1 + frequency / 1e3)
    for name, keep in (("noise_slope", frequency > 0),
                       ("noise_narrow_low", frequency > 30),
                       ("noise_narrow_high", frequency < 15e3)):
        path = folder(name)
        write_op(os.path.join(path, "noise_op.raw"))
        write_raw(os.path.join(path, "noise.raw"), [
            ("Noise Spectral Density Curves",
             [("frequency", frequency[keep]), ("onoise_spectrum", np.sqrt(power[keep]))],
             False)])
        write_lowpass(os.path.join(path, "noise_lp.raw"), 0)


def make_psrdiv():
    """Supply-to-output gain 1e-3 x f/10 kHz under the psrdiv bench's file names:
    psr_db = 60 dB exactly at 10 kHz (rng = 1)."""
    frequency = sweep(100, 1e6, 20)
    vsup = np.ones_like(frequency, dtype=complex)
    vout = 1e-3 * frequency / 1e4 * np.exp(1j * 0.3)
    path = folder("psrdiv_known")
    write_op(os.path.join(path, "psrdiv_op.raw"), rng=1, idd=200e-9)
    write_ac(os.path.join(path, "psrdiv.raw"), frequency, [("vout", vout), ("vsup", vsup)])
    write_lowpass(os.path.join(path, "psrdiv_lp.raw"), 1)


def make_startup(name, idd_tau, gap_tau, blip=False, offset=0.0, wander=0.0):
    """VDD ramps 0 to 0.6 V in 1 ms; idd and vx - vp settle exponentially, vx - vp to
    OFFSET; WANDER adds a 4 ms sine of that amplitude that never dies out."""
    path = folder(name)
    time = np.concatenate((np.arange(0, 5e-3, 5e-6), np.arange(5e-3, 20e-3 + 1e-9, 1e-4)))
    vdd = 0.6 * np.clip(time / 1e-3, 0, 1)
    idle = 65e-9
    idd = idle * (1 - np.exp(-time / idd_tau))
    vp = vdd / 2
    vx = vp + offset + 0.05 * np.exp(-time / gap_tau)
    vx = vx + wander * np.sin(2 * np.pi * time / 4e-3)
    if blip:
        vx = vx + 0.01 * (np.abs(time - 17e-3) < 0.15e-3)
    columns = [("time", time), ("vdd", vdd), ("vrange", 0 * time), ("vp", vp),
               ("vx", vx), ("vn", vp), ("idd", idd)]
    write_raw(os.path.join(path, "startup.raw"), [("Transient Analysis", columns, False)])


def make_rangestep(name, steps=2):
    """RANGE up at 20 ms, down at 40 ms; V(VOUT) - V(VLP) kicks by 30 mV then 200 mV above
    an offset of 1 mV and decays with 0.5 ms and 0.2 ms: settling to 2 mV takes
    0.5 ln(15) ms and 0.2 ln(100) ms."""
    path = folder(name)
    coarse = np.arange(0, 60e-3, 2e-4)
    fine = np.concatenate([edge + np.arange(0, 4e-3, 4e-6) for edge in (20e-3, 40e-3)])
    time = np.unique(np.concatenate((coarse, fine, [20e-3 - 1e-6, 40e-3 - 1e-6, 60e-3])))
    vdd = 0.6 + 0 * time
    up, down = 20e-3, 40e-3
    high = (time >= up) & (time < down) if steps == 2 else time >= up
    vrange = np.where(high, vdd, 0.0)
    error = 1e-3 + 0 * time
    after_up = (time >= up) & (time < down)
    error[after_up] += 0.030 * np.exp(-(time[after_up] - up) / 0.5e-3)
    after_down = time >= down
    error[after_down] += 0.200 * np.exp(-(time[after_down] - down) / 0.2e-3)
    vlp = 0.3 + 0 * time
    columns = [("time", time), ("vout", vlp + error), ("vlp", vlp), ("vdd", vdd),
               ("vrange", vrange), ("vp", vlp), ("vx", vlp + 1e-3), ("vn", vlp + error),
               ("idd", 65e-9 + 0 * time)]
    write_raw(os.path.join(path, "rangestep.raw"), [("Transient Analysis", columns, False)])


def make_late():
    """The ngspice offset record under the late bench's file name: V(VOUT) - V(VLP)
    settles at -1.5 mV."""
    source = os.path.join(HERE, "ng_offset", "offset.raw")
    with open(source, "rb") as handle:
        blob = handle.read()
    with open(os.path.join(folder("late_known"), "late.raw"), "wb") as handle:
        handle.write(blob)


def make_loop(name, loop, frequency, rng=0, swap=False):
    """Probe runs for a loop gain LOOP with equal driver and load impedances: the
    driver's open-circuit gain is A = 2 T, Tv = A + 1, Ti = A + 1."""
    path = folder(name)
    write_op(os.path.join(path, "loop_op.raw"), rng=rng, idd=65e-9 if rng == 0 else 200e-9)
    gain = 2 * loop
    tv = ti = gain + 1
    vxf = 1 / (1 + tv)
    run_v = [("vx", -tv * vxf), ("vxf", vxf), ("ip", -vxf / 2e5)]
    closed = 1e3 / (1 + loop)
    run_i = [("vx", closed), ("vxf", closed), ("ip", -1 / (1 + ti))]
    if swap:
        run_v, run_i = run_i, run_v
    write_ac(os.path.join(path, "loop_v.raw"), frequency, run_v)
    write_ac(os.path.join(path, "loop_i.raw"), frequency, run_i)
    write_ac(os.path.join(path, "loop_z.raw"), frequency, [("vx", closed)])


def inner_loop(frequency):
    """A loop broken outside an inner positive loop of DC gain 24: T = A / (1 - A G),
    with A = 400 / ((1 + s/300) (1 + s/300k)) and G = 0.06 / (1 + s/2k)."""
    forward = 400 / ((1 + 1j * frequency / 300) * (1 + 1j * frequency / 3e5))
    inner = 0.06 / (1 + 1j * frequency / 2e3)
    return forward / (1 - forward * inner)


def make_guards():
    # operating points, judged through the lp bench
    for name, rng, levels in (
            ("op_dead", 0, dict(vx=0.0, vp=0.3, idd=0.5e-9)),
            ("op_rail_high", 0, dict(vn=0.66)),
            ("op_rail_inside", 0, dict(vn=0.64)),
            ("op_rail_low", 0, dict(vn=-0.06)),
            ("op_vxvp_negative", 0, dict(vp=0.3, vx=0.265)),
            ("op_vxvp_inside", 0, dict(vp=0.3, vx=0.325)),
            ("op_idd_high_r0", 0, dict(idd=250e-9)),
            ("op_idd_high_r1", 1, dict(idd=250e-9)),
            ("op_idd_low_r0", 0, dict(idd=15e-9)),
            ("op_idd_low_r1", 1, dict(idd=50e-9)),
            ("op_range_mid", 0, dict(vrange=0.3))):
        path = folder(name)
        write_op(os.path.join(path, "lp_op.raw"), rng=rng, **levels)
        write_lowpass(os.path.join(path, "lp.raw"), rng)
    # low-pass gain window
    for name, scale in (("lp_off", 0.5), ("lp_inside", 10 ** (-2.5 / 20))):
        path = folder(name)
        write_op(os.path.join(path, "lp_op.raw"))
        write_lowpass(os.path.join(path, "lp.raw"), 0, scale)
    # high-pass of the 20 kHz range at -20 dB (the 2 kHz range's pass-band gain)
    path = folder("hp_known")
    write_op(os.path.join(path, "hp_op.raw"), rng=1)
    frequency = sweep(500, 1e6, 100)
    s = 1j * frequency / 20000.0
    highpass = 0.1 * s * s / (1 + s + s * s)
    write_ac(os.path.join(path, "hp.raw"), frequency,
             [("vout", highpass), ("vin", np.ones_like(frequency, dtype=complex))])
    # band-pass peak on either sweep edge (centre 1873 Hz, Q = 2)
    # the last two keep the peak inside but miss one -3 dB point (1462 and 2399 Hz)
    for name, start, stop in (("bp_edge_high", 10, 1.5e3), ("bp_edge_low", 3e3, 1e5),
                              ("bp_no_upper", 10, 2.2e3), ("bp_no_lower", 1.6e3, 1e5)):
        path = folder(name)
        frequency = sweep(start, stop, 20)
        _, bandpass = biquad(frequency, 1873.0, 2.0)
        write_op(os.path.join(path, "bp_op.raw"))
        write_ac(os.path.join(path, "bp.raw"), frequency,
                 [("vout", bandpass), ("vin", np.ones_like(bandpass))])


def make_defects():
    """Cut or edited copies of ngspice's biquad files."""
    source = os.path.join(HERE, "ng_biquad")
    with open(os.path.join(source, "bp.raw"), "rb") as handle:
        binary = handle.read()
    with open(os.path.join(source, "lp.raw"), "rb") as handle:
        text = handle.read()
    start = binary.index(b"Binary:\n") + len(b"Binary:\n")
    point = 3 * 16

    def case(name, bench, data, op=True):
        path = folder(name)
        if op:
            shutil.copy(os.path.join(source, bench + "_op.raw"), path)
        if data is not None:
            with open(os.path.join(path, bench + ".raw"), "wb") as handle:
                handle.write(data)

    case("bad_truncated_points", "bp", binary[:start + 100 * point])
    case("bad_truncated_value", "bp", binary[:start + 100 * point + 12])
    case("bad_trailing", "bp", binary + b"\x00" * 48)
    case("bad_header", "bp", binary.replace(b"No. Points: ", b"No. Points: 2x", 1))
    case("bad_header_line", "bp", binary.replace(b"Variables:\n", b"Varables:\n", 1))
    nan = bytearray(binary)
    nan[start + 40 * point + 16:start + 40 * point + 24] = np.array([np.nan]).tobytes()
    case("bad_nan_binary", "bp", bytes(nan))
    lines = text.split(b"\n")
    values = lines.index(b"Values:")
    case("bad_truncated_ascii", "lp", b"\n".join(lines[:values + 1 + 4 * 80]) + b"\n")
    case("bad_cut_ascii", "lp", b"\n".join(lines[:values + 1 + 4 * 80 + 2])[:-9])
    garbled = list(lines)
    garbled[values + 1 + 4 * 50 + 1] = b"\t9.99e-01,1.2.3e-02"
    case("bad_value_ascii", "lp", b"\n".join(garbled))
    garbled = list(lines)
    garbled[values + 1 + 4 * 50 + 1] = b"\tnan,0.000000000000000e+00"
    case("bad_nan_ascii", "lp", b"\n".join(garbled))
    case("bad_flags_ascii", "lp", text.replace(b"Flags: complex", b"Flags: real", 1))
    frequency = sweep(10, 1e6, 20)
    path = folder("bad_type")
    shutil.copy(os.path.join(source, "lp_op.raw"), path)
    write_raw(os.path.join(path, "lp.raw"), [("Transient Analysis", [
        ("time", frequency * 1e-9), ("vout", 0.3 + 0 * frequency),
        ("vin", 0.3 + 0 * frequency)], False)])
    _, bandpass = biquad(frequency, 1873.0, 2.0)
    path = folder("bad_missing_vector")
    shutil.copy(os.path.join(source, "bp_op.raw"), path)
    write_ac(os.path.join(path, "bp.raw"), frequency, [("vout", bandpass)])
    case("bad_missing_file", "bp", None)


def main():
    if "--numpy-only" not in sys.argv:
        run_decks()
    make_thd("thd_h2")
    make_thd("thd400_h3", bench="thd400", rng=1, amplitude=0.2, gain=1.02, harmonic=3)
    make_thd("thd_plate_p", per_period=40, plate_p=0.04, plate_n=0.07)
    make_thd("thd_plate_n", per_period=40, plate_p=0.09, plate_n=0.06)
    make_thd("thd_gain_low", per_period=40, gain=0.85)
    make_thd("thd_gain_inside", per_period=40, gain=0.9)
    make_thd("thd_no_vin", per_period=40, vin_tone=False)
    make_thd("thd_short", per_period=40, periods=7.9)
    make_thd("thd_no_follower", per_period=40, follower=False)
    make_psr()
    make_psrdiv()
    make_noise()
    make_startup("startup_idd_last", idd_tau=1e-3, gap_tau=0.5e-3)
    make_startup("startup_gap_last", idd_tau=0.5e-3, gap_tau=1.5e-3)
    make_startup("startup_unsettled", idd_tau=1e-3, gap_tau=0.5e-3, blip=True)
    make_startup("startup_offset", idd_tau=0.5e-3, gap_tau=1.5e-3, offset=0.014)
    make_startup("startup_wandering", idd_tau=0.5e-3, gap_tau=1.5e-3, offset=0.014,
                 wander=0.008)
    frequency = sweep(10, 1e8, 20)
    single = 100 / (1 + 1j * frequency / 1e3)
    make_loop("loop_no_cross", single[frequency <= 1e4], frequency[frequency <= 1e4])
    make_loop("loop_low", single / 200, frequency)
    make_loop("loop_positive", -single, frequency)
    make_loop("loop_inner", inner_loop(frequency), frequency)
    make_rangestep("rangestep_known")
    make_rangestep("rangestep_one_edge", steps=1)
    make_late()
    make_loop("loop_files_swapped", single, frequency, swap=True)
    make_guards()
    make_defects()


if __name__ == "__main__":
    main()
