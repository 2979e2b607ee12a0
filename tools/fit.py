# ======================================================================
# fit.py
# Model parameters from block simulations, and the model's check
# ======================================================================
"""python3 tools/fit.py   (the command bench `model` of signoff/lubfilter.toml)

At the corner and range that signoff sets (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD, SIGNOFF_RNG, SIGNOFF_CORNER), simulates the conveyor (lub_bias and lub_ccii,
the latter extracted when drawn) and the passive network lub_rc, fits the parameters of
model/lubfilter.va for that range, then runs the band-pass, low-pass and supply benches on
the transistors and on the model and prints the model's errors and the conveyor's own
figures as 'name = number'. The fitted .model card is written to SIGNOFF_DIR and to
build/model/fit/CORNER_rng_R.mod. Exits 1 when a simulation or a fit fails.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import rawfile  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "lubfilter.osdi")
FIT_DIR = os.path.join(ROOT, "build", "model", "fit")
F_NOM_HZ = measure.F_NOM_HZ
IBIAS_A = 5e-9
RANGE_SUFFIX = {0: "s", 1: "f"}

# ---- fit bands, in units of f_nom
LOOP_BAND = (0.01, 10.0)        # follower loop: Y_xx, Y_xy, through the loop's resonance
ALPHA_BAND = (0.01, 3.0)
PORT_BAND = (0.1, 4.0)          # capacitances of P, X and the passives
# bounds of the loop fit, in log: a0, tau1, tau2, ro, cx, tauz
LOOP_LOWER = np.log([1.0, 1e-12, 1e-13, 1e3, 1e-18, 1e-15])
LOOP_UPPER = np.log([1e5, 1.0, 1.0, 1e12, 1e-9, 1.0])
X_TEST_A = 5e-9                # current into X for R_X against V(P)
X_SPAN_A = 20e-9                # X current swept for the X voltage's curvature
INL_A = 10e-9                   # current scale of the model's rx2, rx3
RHO_SPAN = 0.9                  # R_X(P) fitted over |u| <= 0.9
RHO_DEGREE = 6
LOAD_STEP_V = 0.02              # each point of the loaded sweep needs gmin stepping
SUPPLY_BAND = (0.0, 1.0)        # supply paths, up to the rejection's point at f_nom/2
AC_SPAN_HZ = (1.0, 1e7)
DC_STEP_V = 0.005
DC_DEGREE = 13                  # Chebyshev degree of X's DC transfer over VSS to VDD
LEAK_FLOOR_A = 2e-12            # P's current is fitted in relative error above this floor
TRANSFER_RMS_MAX_V = 0.5e-3     # fit of X's DC transfer
BENCHES = ("bp", "lp", "psr")


class FitError(Exception):
    pass


# ---- ngspice

ERROR_LINE = re.compile(r"^\s*(error|.*\berror:)|singular matrix|timestep too small|"
                        r"gmin stepping failed|source stepping failed", re.I)


def ngspice(folder, name, deck, outputs):
    """Runs DECK as FOLDER/NAME.sp; fails on an error line or a missing output file."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    for output in outputs:
        target = os.path.join(folder, output)
        if os.path.exists(target):
            os.remove(target)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ,
                                                                   OMP_NUM_THREADS="1"))
    with open(log) as handle:
        bad = [line.strip() for line in handle if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        raise FitError("%s: ngspice %s (%s)" % (log, "exit %d" % result.returncode
                                                 if result.returncode else "error",
                                                 "; ".join(bad[:3])))
    missing = [output for output in outputs if not os.path.exists(os.path.join(folder, output))]
    if missing:
        raise FitError("%s: ngspice wrote no %s" % (log, ", ".join(missing)))


def last_plot(folder, name):
    try:
        return rawfile.read(os.path.join(folder, name))[-1]
    except rawfile.RawError as error:
        raise FitError("%s: %s" % (os.path.join(folder, name), error))


def vector(plot, name):
    try:
        return np.atleast_1d(np.asarray(plot.vector(name)))
    except rawfile.RawError as error:
        raise FitError(str(error))


# ---- block decks

SUPPLY = """Vibs{k} ibsup{k} 0 {vdd}
Ibias{k} ibsup{k} ibias{k} {{ibias}}
Vrange{k} range{k} 0 {vrange}
XB{k} {bsup} 0 ibias{k} range{k} nbias{k} pbias{k} nbiasq{k} pbiasq{k} slow{k} lub_bias
"""


def conveyor(k, vdd, vrange, supply, y, x, z):
    """lub_bias and lub_ccii, fixture K; the conveyor's ports on nets Y, X (= XF), Z."""
    return (SUPPLY.format(k=k, vdd=vdd, vrange=vrange, bsup=supply) +
            "XC{k} {sup} 0 {y} {x} {x} {z} nbias{k} pbias{k} nbiasq{k} pbiasq{k} slow{k} "
            "lub_ccii\n".format(k=k, sup=supply, y=y, x=x, z=z))


def head(title, env):
    # IBIAS is 5 nA unless the header sets it: a later .param wins
    return "%s\n.param ibias=5n\n.include %s\n.include %s\n" % (title, env["header"], env["netlist"])


def dc_deck(env, rng):
    vdd = env["vdd"]
    deck = head("model fit: conveyor operating point and DC transfer", env)
    deck += "Vvddb vddb 0 %g\nVvddc vddc 0 %g\n" % (vdd, vdd)
    deck += SUPPLY.format(k=1, vdd=vdd, vrange=rng * vdd, bsup="vddb")
    deck += ("Vp p 0 %g\nXC1 vddc 0 p x x p nbias1 pbias1 nbiasq1 pbiasq1 slow1 lub_ccii\n"
             ".nodeset v(x)=%g\n" % (vdd / 2, vdd / 2))
    deck += """.control
set num_threads=1
op
let idd_bias = -i(vvddb)
let idd_ccii = -i(vvddc)
let ip = -i(vp)
let vx = v(x)
let vib = v(ibias1)
write dc_op.raw idd_bias idd_ccii ip vx vib
dc vp 0 %g %g
let ip = -i(vp)
let vx = v(x)
write dc.raw vx ip
.endc
.end
""" % (vdd + DC_STEP_V / 2, DC_STEP_V)
    return deck


def load_deck(env, rng):
    """The X port under load: two copies with +-X_TEST_A into X while Y and Z follow a swept
    P (R_X against V(P)), and one copy at VDD/2 with a swept current into X."""
    vdd, vcm = env["vdd"], env["vdd"] / 2
    deck = head("model fit: the X port under load", env)
    # X4 rests on 1 GOhm to VCM for the operating point; it takes 20 pA at the sweep's ends
    deck += ("Vvdd vdd 0 %g\nVp p 0 %g\nVcm cm 0 %g\nIx4 0 x4 0\nRx4 x4 cm 1g\n"
             % (vdd, vcm, vcm))
    for k, current in ((2, X_TEST_A), (3, -X_TEST_A)):
        deck += "Ey%d y%d 0 p 0 1\nIx%d 0 x%d %g\n" % (k, k, k, k, current)
        deck += conveyor(k, vdd, rng * vdd, "vdd", "y%d" % k, "x%d" % k, "y%d" % k)
    deck += conveyor(4, vdd, rng * vdd, "vdd", "cm", "x4", "cm")
    deck += ".nodeset v(x2)=%g v(x3)=%g v(x4)=%g\n" % (vcm, vcm, vcm)
    deck += """.control
set num_threads=1
dc vp %g %g %g
let rx = (v(x2) - v(x3)) / %g
write rxp.raw rx
dc ix4 %g %g %g
let vx = v(x4)
write rxi.raw vx
.endc
.end
""" % (vcm * (1 - RHO_SPAN), vcm * (1 + RHO_SPAN) + LOAD_STEP_V / 2, LOAD_STEP_V, 2 * X_TEST_A,
       -X_SPAN_A, X_SPAN_A * 1.0001, X_SPAN_A / 5)
    return deck


def fit_load(vdd, inl, p, rx, current, vx):
    """rho(u) = R_X(P) / R_X(VDD/2) as power coefficients rxp1..rxp6 of u over |u| <= RHO_SPAN,
    and the X voltage's square and cube terms in the X current over +-X_SPAN_A."""
    u = (p - vdd / 2) / (vdd / 2)
    inside = np.abs(u) <= RHO_SPAN
    r_mid = float(np.interp(vdd / 2, p, rx))
    series = np.polynomial.chebyshev.Chebyshev.fit(u[inside], rx[inside] / r_mid, RHO_DEGREE,
                                                   domain=[-1, 1])
    rho = np.polynomial.chebyshev.cheb2poly(series.coef)
    rho = list(rho) + [0.0] * (RHO_DEGREE + 1 - len(rho))
    x = current / inl
    cubic = np.polynomial.polynomial.polyfit(x, vx, 3)
    params = {"rxp%d" % k: rho[k] / rho[0] for k in range(1, RHO_DEGREE + 1)}
    params.update({"rx2": float(cubic[2]), "rx3": float(cubic[3])})
    return params


def ac_deck(env, rng, vx0):
    """Three-port admittances of the conveyor (each port driven, the others held) and
    the ports' currents per volt of VDD."""
    vdd, vcm = env["vdd"], env["vdd"] / 2
    deck = head("model fit: conveyor admittances", env)
    deck += "Vvdd vdd 0 %g\nVvddd vddd 0 %g ac 1\n" % (vdd, vdd)
    drives = {1: ("ac 1", "", ""), 2: ("", "ac 1", ""), 3: ("", "", "ac 1"), 4: ("", "", "")}
    for k, (ay, ax, az) in drives.items():
        supply = "vddd" if k == 4 else "vdd"
        deck += "Vy%d y%d 0 dc %g %s\nVx%d x%d 0 dc %.9g %s\nVz%d z%d 0 dc %g %s\n" % (
            k, k, vcm, ay, k, k, vx0, ax, k, k, vcm, az)
        deck += conveyor(k, vdd, rng * vdd, supply, "y%d" % k, "x%d" % k, "z%d" % k)
    names = []
    for k, port in ((1, "y"), (2, "x"), (3, "z"), (4, "d")):
        for into in ("y", "x", "z"):
            names.append(("y%s%s" % (into, port), "-i(v%s%d)" % (into, k)))
    deck += ".control\nset num_threads=1\nop\nac dec 20 %g %g\n" % AC_SPAN_HZ
    deck += "".join("let %s = %s\n" % pair for pair in names)
    deck += "write ac.raw %s\n.endc\n.end\n" % " ".join(name for name, _ in names)
    return deck


RC_PORTS = ("vlp", "p", "x", "n", "vbp", "vhp")


def rc_deck(env, rng):
    """lub_rc with every port on a source: one fixture for each driven port, and one at
    DC with 5 mV across each resistor."""
    vdd, vcm = env["vdd"], env["vdd"] / 2
    slow = 0.0 if rng else vdd
    level = {"vlp": vcm, "p": vcm, "x": vcm, "n": vcm, "vbp": 0.0, "vhp": 0.0}
    deck = head("model fit: passive network", env)
    deck += "Vslow slow 0 %g\n" % slow
    fixtures = ("p", "n", "x", "vbp", "vhp", "dc")
    for k, driven in enumerate(fixtures, 1):
        for port in RC_PORTS:
            dc = level[port] + (0.005 if driven == "dc" and port in ("vlp", "x") else 0.0)
            deck += "V%s%d %s%d 0 dc %.6g%s\n" % (port, k, port, k, dc,
                                                  " ac 1" if port == driven else "")
        deck += "XR%d %s slow 0 lub_rc\n" % (k, " ".join("%s%d" % (p, k) for p in
                                                        ("p", "x", "n", "vlp", "vbp", "vhp")))
    dc_k = fixtures.index("dc") + 1
    deck += """.control
set num_threads=1
op
let i1 = -i(vvlp{k})
let i2 = -i(vx{k})
let v15 = v(xr{k}.r1_5)
let v25 = v(xr{k}.r2_5)
write rc_op.raw i1 i2 v15 v25
""".format(k=dc_k)
    deck += "ac dec 10 %g %g\n" % (0.1 * F_NOM_HZ[rng], 4 * F_NOM_HZ[rng])
    names = []
    for k, driven in enumerate(fixtures[:-1], 1):
        for port in RC_PORTS:
            names.append(("y_%s_%s" % (port, driven), "-i(v%s%d)" % (port, k)))
    deck += "".join("let %s = %s\n" % pair for pair in names)
    deck += "write rc.raw %s\n.endc\n.end\n" % " ".join(name for name, _ in names)
    return deck


# ---- fits

def band(frequency, rng, limits):
    low, high = limits[0] * F_NOM_HZ[rng], limits[1] * F_NOM_HZ[rng]
    return (frequency >= low) & (frequency <= high)


def capacitance(omega, admittance):
    """Least-squares C and G of G + jwC."""
    c = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    return c, float(np.mean(admittance.real))


def fit_linear(s, values):
    """Real a, b of a + s b, least squares in relative error."""
    weight = 1 / np.abs(values)
    matrix = np.vstack([np.ones_like(s), s]).T * weight[:, None]
    target = values * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]),
                                   rcond=None)
    return float(solution[0]), float(solution[1])


def leakage(theta, vdd, p):
    """P's current: a cubic in u and the two rails' junctions, exponential in the distance
    of P to VSS and to VDD (the parameters gi0 to gi3, il, vl, ih, vh of the model)."""
    gi0, gi1, gi2, gi3, log_il, vl, log_ih, vh = theta
    u = (p - vdd / 2) / (vdd / 2)
    return (gi0 + u * (gi1 + u * (gi2 + u * gi3)) - math.exp(log_il) * np.expm1(-p / vl)
            + math.exp(log_ih) * np.expm1((p - vdd) / vh))


def fit_leakage(vdd, p, current):
    """gi0..gi3, il, vl, ih, vh of P's current over VSS to VDD; rms relative error."""
    def residual(theta):
        return (leakage(theta, vdd, p) - current) / (np.abs(current) + LEAK_FLOOR_A)

    lower = [-1e-6] * 4 + [-60.0, 0.003, -60.0, 0.003]
    upper = [1e-6] * 4 + [0.0, 0.5, 0.0, 0.5]
    best = None
    for vl in (0.01, 0.03, 0.08):
        for vh in (0.01, 0.03, 0.08):
            start = [0.0] * 4 + [math.log(abs(current[0]) + 1e-12), vl,
                                 math.log(abs(current[-1]) + 1e-12), vh]
            result = least_squares(residual, start, method="trf", bounds=(lower, upper),
                                   x_scale=[1e-9] * 4 + [1.0, 0.01, 1.0, 0.01], max_nfev=5000)
            if best is None or result.cost < best.cost:
                best = result
    gi0, gi1, gi2, gi3, log_il, vl, log_ih, vh = best.x
    return ({"gi0": gi0, "gi1": gi1, "gi2": gi2, "gi3": gi3, "il": math.exp(log_il), "vl": vl,
             "ih": math.exp(log_ih), "vh": vh}, float(np.sqrt(np.mean(best.fun ** 2))))


def fit_transfer(vdd, p, values):
    """Power coefficients in u = (V(P) - VDD/2) / (VDD/2) of a Chebyshev fit."""
    u = (p - vdd / 2) / (vdd / 2)
    inside = np.abs(u) <= 1 + 1e-9
    series = np.polynomial.chebyshev.Chebyshev.fit(u[inside], values[inside], DC_DEGREE,
                                                   domain=[-1, 1])
    coefficients = np.polynomial.chebyshev.cheb2poly(series.coef)
    rms = float(np.sqrt(np.mean((np.polynomial.polynomial.polyval(u[inside], coefficients)
                                 - values[inside]) ** 2)))
    return list(coefficients) + [0.0] * (DC_DEGREE + 1 - len(coefficients)), rms


def loop_model(theta, s, beta0):
    a0, tau1, tau2, ro, cx, tauz = np.exp(theta)
    gain = a0 * (1 + s * tauz) / ((1 + s * tau1) * (1 + s * tau2))
    yxx = (1 + gain) / ro + s * cx
    yxy = -gain * (1 + 1 / a0) * beta0 / ro
    return yxx, yxy, gain


def fit_loop(frequency, yxx, yxy, beta0, rng):
    """a0, tau1, tau2, ro, cx, tauz of the follower loop from the X port's admittances."""
    inside = band(frequency, rng, LOOP_BAND)
    f, gxx, gxy = frequency[inside], yxx[inside], yxy[inside]
    s = 2j * math.pi * f

    def residual(theta):
        mxx, mxy, _ = loop_model(theta, s, beta0)
        error = np.concatenate(((mxx - gxx) / np.abs(gxx), (mxy - gxy) / np.abs(gxy)))
        return np.concatenate((error.real, error.imag))

    impedance = 1 / gxx[0]
    rx = impedance.real
    tau_sum = max(impedance.imag / (2 * math.pi * f[0]) / rx, 1e-9)
    best = None
    for a0 in (3.0, 10.0, 30.0, 100.0, 300.0):
        for split in (3.0, 10.0, 30.0, 100.0):
            for zero in (1e-6, 0.1):
                tau1 = tau_sum * split / (1 + split)
                tau2 = tau_sum / (1 + split)
                start = np.log(np.clip([a0, tau1, tau2, rx * (1 + a0), 50e-15, tau2 * zero],
                                       np.exp(LOOP_LOWER) * 1.01, np.exp(LOOP_UPPER) * 0.99))
                result = least_squares(residual, start, method="trf",
                                       bounds=(LOOP_LOWER, LOOP_UPPER), max_nfev=4000)
                if best is None or result.cost < best.cost:
                    best = result
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    return np.exp(best.x), rms


def fit_alpha(frequency, yzx, theta, beta0, rng):
    inside = band(frequency, rng, ALPHA_BAND)
    f, target = frequency[inside], yzx[inside]
    s = 2j * math.pi * f
    yxx_model, _, gain = loop_model(np.log(theta), s, beta0)
    base = (1 + gain) / theta[3]

    def residual(parameters):
        alpha, log_tau = parameters
        model = alpha * base / (1 + s * math.exp(log_tau))
        error = (model - target) / np.abs(target)
        return np.concatenate((error.real, error.imag))

    start = [float((target[0] / base[0]).real), math.log(1 / (2 * math.pi * 50 * F_NOM_HZ[rng]))]
    result = least_squares(residual, start, method="lm", max_nfev=2000)
    return float(result.x[0]), math.exp(result.x[1]), float(np.sqrt(np.mean(result.fun ** 2)))


def f3db(frequency, magnitude, reference):
    """First frequency where MAGNITUDE falls below REFERENCE / sqrt(2)."""
    below = np.nonzero(magnitude < reference / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("no -3 dB point within %.3g to %.3g Hz" % (frequency[0], frequency[-1]))
    k = below[0]
    level = reference / math.sqrt(2)
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))


def fit_range(env, rng):
    """Parameters (name -> value) of one range, and the conveyor's figures."""
    folder = os.path.join(env["dir"], "fit_rng%d" % rng)
    vdd = env["vdd"]
    suffix = RANGE_SUFFIX[rng]
    fnom = F_NOM_HZ[rng]

    # operating point and DC transfer
    ngspice(folder, "dc", dc_deck(env, rng), ["dc_op.raw", "dc.raw"])
    op = last_plot(folder, "dc_op.raw")
    vx0 = float(vector(op, "vx")[0])
    idd_bias, idd_ccii = float(vector(op, "idd_bias")[0]), float(vector(op, "idd_ccii")[0])
    sweep = last_plot(folder, "dc.raw")
    p = np.asarray(sweep.scale)
    gx, rms_x = fit_transfer(vdd, p, vector(sweep, "vx"))
    leak, rms_leak = fit_leakage(vdd, p, vector(sweep, "ip"))
    ngspice(folder, "load", load_deck(env, rng), ["rxp.raw", "rxi.raw"])
    rxp, rxi = last_plot(folder, "rxp.raw"), last_plot(folder, "rxi.raw")
    load = fit_load(vdd, INL_A, np.real(np.asarray(rxp.scale)), np.real(vector(rxp, "rx")),
                    np.real(np.asarray(rxi.scale)), np.real(vector(rxi, "vx")))
    if rms_x > TRANSFER_RMS_MAX_V:
        raise FitError("%s: DC transfer fit off by %.3g mV rms" % (folder, rms_x * 1e3))
    beta0 = gx[1] / (vdd / 2)

    # small signal
    ngspice(folder, "ac", ac_deck(env, rng, vx0), ["ac.raw"])
    ac = last_plot(folder, "ac.raw")
    frequency = np.asarray(ac.scale)
    y = {name: vector(ac, name) for name in
         ("yyy", "yxy", "yzy", "yyx", "yxx", "yzx", "yyz", "yxz", "yzz", "yyd", "yxd", "yzd")}
    theta, rms_loop = fit_loop(frequency, y["yxx"], y["yxy"], beta0, rng)
    a0, tau1, tau2, ro, cx, tauz = theta
    alpha, taua, rms_alpha = fit_alpha(frequency, y["yzx"], theta, beta0, rng)

    s = 2j * math.pi * frequency
    yxx_m, yxy_m, _ = loop_model(np.log(theta), s, beta0)
    mirror = alpha / (1 + s * taua)
    yzx_m = mirror * (yxx_m - s * cx)
    ports = band(frequency, rng, PORT_BAND)
    omega = 2 * math.pi * frequency[ports]
    # P to X: the Y input's capacitance to the follower's source
    cpx = -capacitance(omega, (y["yyx"] + y["yzx"] - yzx_m)[ports])[0]
    # P to VSS: Y and Z tied, the conveyed current taken out
    own = y["yyy"] + y["yyz"] + y["yzz"] + y["yzy"] - mirror * yxy_m
    cpc = capacitance(omega, own[ports])[0] - cpx
    # supply: X's input-referred shift k0 + s k1, P's own current g0 + s c, fitted below f_nom
    sup = band(frequency, rng, SUPPLY_BAND)
    kdd, kdd1 = fit_linear(s[sup], (beta0 * y["yxd"] / y["yxy"])[sup])
    gpd, cpd = fit_linear(s[sup], (y["yyd"] + y["yzd"] - mirror * y["yxd"])[sup])

    params = {
        "a0": a0, "tau1": tau1, "tau2": tau2, "tauz": tauz, "ro": ro, "cx": cx,
        "alpha": alpha, "taua": taua, "cpc": max(cpc, 0.0), "cpx": cpx,
        "kdd": kdd, "kdd1": kdd1, "gpd": gpd, "cpd": cpd, "idd": idd_bias + idd_ccii,
    }
    params.update(leak)
    params.update(load)
    for k in range(DC_DEGREE + 1):
        params["gx%d" % k] = gx[k]
    params = {"%s_%s" % (name, suffix): value for name, value in params.items()}
    params["vib0"] = float(vector(op, "vib")[0])

    # the conveyor's own figures (X held, Y and Z held: the port definitions of a CCII)
    beta = -y["yxy"] / y["yxx"]
    alpha_measured = y["yzx"] / y["yxx"]
    impedance = 1 / y["yxx"][0]
    figures = {
        "beta0": abs(beta[0]), "beta_f3db_hz": f3db(frequency, np.abs(beta), abs(beta[0])),
        "alpha0": abs(alpha_measured[0]),
        "alpha_f3db_hz": f3db(frequency, np.abs(alpha_measured), abs(alpha_measured[0])),
        "rx_kohm": impedance.real / 1e3, "lx_h": impedance.imag / (2 * math.pi * frequency[0]),
        "ry_gohm": 1 / y["yyy"][0].real / 1e9, "rz_mohm": 1 / y["yzz"][0].real / 1e6,
        "ccii_power_nw": vdd * idd_ccii * 1e9, "idd_na": (idd_bias + idd_ccii) * 1e9,
        "fit_loop_rms_pct": 100 * rms_loop, "fit_alpha_rms_pct": 100 * rms_alpha,
        "fit_transfer_rms_mv": 1e3 * rms_x, "fit_leak_rms_pct": 100 * rms_leak,
    }
    return params, figures


def fit_passives(env, rng):
    folder = os.path.join(env["dir"], "fit_rng%d" % rng)
    suffix = RANGE_SUFFIX[rng]
    ngspice(folder, "rc", rc_deck(env, rng), ["rc_op.raw", "rc.raw"])
    op = last_plot(folder, "rc_op.raw")
    vcm = env["vdd"] / 2
    r1 = 0.005 / float(vector(op, "i1")[0])
    r2 = 0.005 / float(vector(op, "i2")[0])
    share1 = (vcm + 0.005 - float(vector(op, "v15")[0])) / 0.005
    share2 = (vcm + 0.005 - float(vector(op, "v25")[0])) / 0.005
    ac = last_plot(folder, "rc.raw")
    omega = 2 * math.pi * np.asarray(ac.scale)

    def y(port, driven):
        return vector(ac, "y_%s_%s" % (port, driven))

    c1, _ = capacitance(omega, -y("vbp", "p"))
    c2, _ = capacitance(omega, -y("vhp", "n"))
    # the conductance to VSS is the leak at the sweep's lowest frequency: above it the
    # resistors' distributed capacitance adds a real part rising with frequency
    own_p = y("p", "p") + y("vlp", "p") + y("vbp", "p") + y("x", "p") + y("n", "p")
    own_n = y("n", "n") + y("x", "n") + y("vhp", "n") + y("p", "n")
    cp, gp = capacitance(omega, own_p)[0], float(own_p[0].real)
    cn, gn = capacitance(omega, own_n)[0], float(own_n[0].real)
    cxr, _ = capacitance(omega, y("x", "x") + y("n", "x") + y("p", "x"))
    cbp, _ = capacitance(omega, y("vbp", "vbp") + y("p", "vbp"))
    chp, _ = capacitance(omega, y("vhp", "vhp") + y("n", "vhp"))
    return {"r1": r1, "r2": r2, "share1": share1, "share2": share2, "c1": c1, "c2": c2,
            "cxr": cxr, "cbp": cbp, "chp": chp,
            "cp_" + suffix: cp, "gp_" + suffix: max(gp, 0.0),
            "cn_" + suffix: cn, "gn_" + suffix: max(gn, 0.0)}


def resistor_parts(total, share, temp):
    """xhigh_po and high_po parts of TOTAL, each taken back to its model's own tnom."""
    dt25, dt30 = temp - 25, temp - 30
    law_x = 1 + -2.47e-3 * dt25 + 2.7e-6 * dt25 ** 2
    law_h = 1 + 0.514e-3 * dt30 + 1.22e-6 * dt30 ** 2
    return total * share / law_x, total * (1 - share) / law_h


def model_card(params):
    lines = [".model lubfilter_model lubfilter"]
    lines += ["+ %s=%.9g" % (name, params[name]) for name in sorted(params)]
    return "\n".join(lines) + "\n"


# ---- benches on the transistors and on the model

INCLUDE = re.compile(r"^\.include\s+\.\./cells/\S+\s*$", re.I)


def model_body(body):
    """Deck lines BODY with the model in place of the filter: the instance xdut becomes
    ndut of lubfilter_model, xdut.p and xdut.x its internal nodes, the model is loaded at
    the start of .control, and .nodeset lines go (they name the filter's nodes)."""
    model = []
    for line in body:
        if re.match(r"^xdut\s", line, re.I):
            line = re.sub(r"^xdut(\s.*\s)lubfilter\s*$", r"ndut\1lubfilter_model", line,
                          flags=re.I)
        if line.lower().startswith(".nodeset"):
            continue
        line = line.replace("xdut.p", "ndut#p").replace("xdut.x", "ndut#x")
        if line.strip().lower() == ".control":
            line = ".control\npre_osdi " + OSDI
        model.append(line)
    return model


def bench_decks(bench, env, card):
    """The project's deck of BENCH, as signoff would run it on the transistors, and with
    the model in place of the filter."""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not INCLUDE.match(line)]
    transistor = [lines[0], ".include " + env["header"], ".include " + env["netlist"],
                  ".include " + os.path.join(ROOT, "cells", "lubfilter.spice")] + body
    model = [lines[0], ".include " + env["header"], card.rstrip("\n")] + model_body(body)
    if not any(line.startswith("ndut") for line in model):
        raise FitError("benches/%s.sp: no 'xdut ... lubfilter' line" % bench)
    return "\n".join(transistor) + "\n", "\n".join(model) + "\n"


def run_benches(env, card):
    figures = {}
    for bench in BENCHES:
        decks = bench_decks(bench, env, card)
        for view, deck in zip(("transistor", "model"), decks):
            folder = os.path.join(env["dir"], "%s_%s" % (view, bench))
            outputs = {"bp": ["bp_op.raw", "bp.raw"], "lp": ["lp_op.raw", "lp.raw"],
                       "psr": ["psr_op.raw", "psr.raw", "psr_lp.raw"]}[bench]
            ngspice(folder, bench, deck, outputs)
            run = measure.Run(folder)
            try:
                values, rng = getattr(measure, "bench_" + bench)(run)
            except measure.Refusal as refusal:
                raise FitError("%s: %s" % (refusal.path, refusal.reason))
            if run.failures:
                raise FitError("; ".join("%s: %s" % failure for failure in run.failures))
            if rng != env["rng"]:
                raise FitError("%s: range %d, expected %d" % (folder, rng, env["rng"]))
            for name, value in values:
                figures[(view, bench, name)] = value
    return figures


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_RNG", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError("not set: %s" % ", ".join(missing))
    rng = float(os.environ["SIGNOFF_RNG"])
    if rng not in (0.0, 1.0):
        raise FitError("SIGNOFF_RNG = %s is neither 0 nor 1" % os.environ["SIGNOFF_RNG"])
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]), "rng": int(rng),
            "corner": os.environ["SIGNOFF_CORNER"]}


def main():
    env = environment()
    if not os.path.exists(OSDI):
        raise FitError("%s is missing: run make model" % OSDI)

    # the range of this run only: RANGE sits at a rail in every bench, where the model's
    # blend takes the other range's parameters with weight zero
    rng = env["rng"]
    params = {"vdd0": env["vdd"], "vcm0": env["vdd"] / 2, "ib0": IBIAS_A, "inl": INL_A}
    fitted, conveyor_figures = fit_range(env, rng)
    params.update(fitted)
    passives = fit_passives(env, rng)
    params["r1x"], params["r1h"] = resistor_parts(passives["r1"], passives["share1"],
                                                  env["temp"])
    params["r2x"], params["r2h"] = resistor_parts(passives["r2"], passives["share2"],
                                                  env["temp"])
    for name in ("c1", "c2", "cxr", "cbp", "chp"):
        params[name] = passives[name]
    params.update({name: value for name, value in passives.items()
                   if name[-2:] in ("_s", "_f")})

    card = model_card(params)
    with open(os.path.join(env["dir"], "lubfilter_model.mod"), "w") as handle:
        handle.write(card)
    os.makedirs(FIT_DIR, exist_ok=True)
    target = os.path.join(FIT_DIR, "%s_rng_%d.mod" % (env["corner"], rng))
    with open(target + ".%d" % os.getpid(), "w") as handle:
        handle.write("* generated by tools/fit.py at %s, range %d only; do not edit\n"
                     % (env["corner"], rng) + card)
    os.replace(target + ".%d" % os.getpid(), target)

    figures = run_benches(env, card)
    fc_model = figures[("model", "bp", "fc_hz")]
    fc_transistor = figures[("transistor", "bp", "fc_hz")]
    q_model, q_transistor = figures[("model", "bp", "q")], figures[("transistor", "bp", "q")]
    result = [
        ("fc_err_pct", 100 * abs(fc_model / fc_transistor - 1)),
        ("fc_model_hz", fc_model), ("fc_transistor_hz", fc_transistor),
        ("q_err_pct", 100 * abs(q_model / q_transistor - 1)),
        ("lp_gain_err_db", figures[("model", "lp", "gain_db")] -
         figures[("transistor", "lp", "gain_db")]),
        ("psr_err_db", figures[("model", "psr", "psr_db")] -
         figures[("transistor", "psr", "psr_db")]),
    ]
    result += sorted(conveyor_figures.items())
    for name, value in result:
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print("fit.py: %s" % error)
        print("fit.py: %s" % error, file=sys.stderr)
        sys.exit(1)
