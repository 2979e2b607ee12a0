# ======================================================================
# sweeps.py
# THD against amplitude on the behavioural model, with transistor points
# ======================================================================
"""python3 tools/sweeps.py   (make sweeps)

At each corner of signoff/lubfilter.limits.toml:
  1. fits the model with the bench `model` (signoff sim) in each range and takes the
     .model card and header of that run;
  2. runs the low-pass THD deck benches/thd.sp on the model, with the filter replaced by
     the model and the tone's amplitude swept from 50 to 600 mVpp, in both ranges;
  3. runs the transistor benches thd (300 mVpp) and thd400 (400 mVpp) through signoff sim
     (the extracted core) in both ranges.
Writes build/sweeps/thd_amplitude.csv (corner,rng,source,vpp_mv,thd_pct; a point whose
simulation failed reads 'failed' and is listed on stderr and in build/sweeps/failures.txt),
build/sweeps/dynamic_range.csv (corner,rng,vpp_1pct_mv: the model's amplitude at 1 % THD,
'none' when 1 % is not reached by 600 mVpp) and doc/plots/thd_amplitude.png. Exits 1
when any point failed or a run printed no figure.
"""

import concurrent.futures
import csv
import datetime
import os
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/lubfilter.toml"
LIMITS = os.path.join(ROOT, "signoff", "lubfilter.limits.toml")
OSDI = fit.OSDI
OUT = os.path.join(ROOT, "build", "sweeps")
PLOT = os.path.join(ROOT, "doc", "plots", "thd_amplitude.png")
AMPLITUDES_MVPP = list(range(50, 601, 25))
TRANSISTOR_POINTS = (("thd", 300), ("thd400", 400))
THD_LIMIT_PCT = 1.0             # the amplitude at 1 % THD sets the dynamic range
WORKERS = 4                     # ngspice runs at once, one thread each
STIMULUS = "sin(0 0.15 {fsig})"


class SweepError(Exception):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def signoff_sim(bench, corner, rng, out, at=None):
    """Runs one bench at one corner through signoff, in range RNG or, for None, in the
    deck's own, with the deck parameters AT (name: value) set; the figures of its first
    line."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out]
    prefix = "%s %s" % (bench, corner)
    if rng is not None:
        command += ["--at", "rng=%d" % rng]
    for name, value in sorted((at or {}).items()):
        command += ["--at", "%s=%s" % (name, value)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    lines = [line for line in result.stdout.splitlines()
             if line.startswith(prefix) and line[len(prefix):][:1] in (" ", ":")]
    if not lines:
        raise SweepError("%s: no figures (exit %d)\n%s%s" % (" ".join(command), result.returncode,
                                                             result.stdout, result.stderr))
    figures = {}
    for item in lines[0].split(":", 1)[1].split(","):
        name, _, value = item.strip().partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = None
    return figures


def model_deck(bench_text, header, card, amplitude_v):
    """benches/thd.sp with the filter replaced by the model, the tone set to AMPLITUDE_V and
    only VOUT and VIN saved and written."""
    lines = bench_text.splitlines()
    body = []
    stimulus = 0
    after_tran = in_save = False
    for line in lines[1:]:
        lowered = line.strip().lower()
        if fit.INCLUDE.match(line) or (in_save and lowered.startswith("+")):
            continue
        in_save = False
        if lowered.startswith("save "):
            body.append("save v(vdd) v(range) v(vout) v(vin)")
            in_save = True
            continue
        if STIMULUS in line:
            line = line.replace(STIMULUS, "sin(0 {amp} {fsig})")
            stimulus += 1
        # the follower's probes after tran name the filter's inner nets
        if after_tran and lowered.startswith("write "):
            body.append("write thd.raw v(vout) v(vin)")
            after_tran = False
            continue
        if after_tran:
            continue
        after_tran = lowered.startswith("tran ")
        body.append(line)
    model = fit.model_body(body)
    text = "\n".join([lines[0], ".include " + header, ".include " + card,
                      ".param amp=%g" % amplitude_v] + model) + "\n"
    instances = sum(1 for line in model if line.startswith("ndut"))
    if stimulus != 1 or instances != 1 or "xdut" in text.lower():
        raise SweepError("benches/thd.sp: its stimulus, its filter instance or its probes are "
                         "not as sweeps.py expects")
    return text


def model_point(folder, deck, rng):
    try:
        fit.ngspice(folder, "thd", deck, ["thd.raw"])
    except fit.FitError as error:
        raise SweepError(str(error))
    raw = os.path.join(folder, "thd.raw")
    plots = [plot for plot in rawfile.read(raw) if "transient" in plot.plotname.lower()]
    if not plots:
        raise SweepError("%s: no transient plot" % raw)
    plot = plots[-1]
    try:
        thd, _, _, _ = measure.thd_of(plot.scale, plot.vector("vout"), plot.vector("vin"), rng)
    except ValueError as error:
        raise SweepError("%s: %s" % (raw, error))
    return thd


def crossing(points):
    """Amplitude where THD first reaches THD_LIMIT_PCT, interpolated in log THD; None."""
    for (v0, t0), (v1, t1) in zip(points, points[1:]):
        if t0 < THD_LIMIT_PCT <= t1:
            share = (np.log(THD_LIMIT_PCT) - np.log(t0)) / (np.log(t1) - np.log(t0))
            return v0 + share * (v1 - v0)
    if points and points[0][1] >= THD_LIMIT_PCT:
        return points[0][0]
    return None


def draw(rows, date):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"tt_27C_0v60": ("C0", "tt 27 C 0.60 V"), "ss_0C_0v54": ("C1", "ss 0 C 0.54 V"),
              "ff_70C_0v66": ("C2", "ff 70 C 0.66 V")}
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, rng, title in zip(axes, (0, 1), ("2 kHz range, tone 200 Hz",
                                               "20 kHz range, tone 2 kHz")):
        for corner, (colour, label) in styles.items():
            model = [(r["vpp_mv"], r["thd_pct"]) for r in rows if r["corner"] == corner and
                     r["rng"] == rng and r["source"] == "model" and r["thd_pct"] != "failed"]
            if model:
                axis.semilogy(*zip(*model), colour + "-", label="model, " + label)
            points = [(r["vpp_mv"], r["thd_pct"]) for r in rows if r["corner"] == corner and
                      r["rng"] == rng and r["source"] == "transistor" and
                      r["thd_pct"] != "failed"]
            if points:
                axis.semilogy(*zip(*points), colour + "o", label="transistors, " + label)
        axis.axhline(THD_LIMIT_PCT, color="k", lw=0.6, ls="--")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("input amplitude (mVpp)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("low-pass THD (%)")
    axes[0].legend(fontsize=6, loc="upper left")
    figure.text(0.01, 0.01, "make sweeps (tools/sweeps.py), %s: model fitted at each corner "
                "by the bench model; points: benches thd and thd400 on the extracted core"
                % date, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    os.makedirs(os.path.dirname(PLOT), exist_ok=True)
    figure.savefig(PLOT, dpi=100)


def main():
    if not os.path.exists(OSDI):
        raise SweepError("%s is missing: run make model" % OSDI)
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(ROOT, "benches", "thd.sp")) as handle:
        bench_text = handle.read()
    names = corners()
    failures = []
    rows = []

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        fits = {(corner, rng): pool.submit(signoff_sim, "model", corner, rng,
                                           os.path.join(OUT, "runs", "model_%s_rng%d"
                                                        % (corner, rng)))
                for corner in names for rng in (0, 1)}
        transistor = {(corner, rng, bench, vpp): pool.submit(
            signoff_sim, bench, corner, rng,
            os.path.join(OUT, "runs", "%s_%s_rng%d" % (bench, corner, rng)))
            for corner in names for rng in (0, 1) for bench, vpp in TRANSISTOR_POINTS}
        jobs = {}
        for corner in names:
            for rng in (0, 1):
                fits[(corner, rng)].result()
                run = os.path.join(OUT, "runs", "model_%s_rng%d" % (corner, rng), "spec",
                                   "model", "%s_rng_%d.0" % (corner, rng))
                card, header = (os.path.join(run, "lubfilter_model.mod"),
                                os.path.join(run, "header.spice"))
                for path in (card, header):
                    if not os.path.exists(path):
                        raise SweepError("%s: missing after the bench model" % path)
                own = os.path.join(OUT, "model", "%s_rng_%d" % (corner, rng))
                for vpp in AMPLITUDES_MVPP:
                    deck = model_deck(bench_text, header, card, vpp / 2000.0)
                    jobs[(corner, rng, vpp)] = pool.submit(
                        model_point, os.path.join(own, "vpp_%03d" % vpp), deck, rng)
        for (corner, rng, vpp), job in jobs.items():
            try:
                thd = job.result()
            except SweepError as error:
                failures.append(str(error))
                thd = "failed"
            rows.append({"corner": corner, "rng": rng, "source": "model", "vpp_mv": vpp,
                         "thd_pct": thd})
        for (corner, rng, bench, vpp), job in transistor.items():
            try:
                figures = job.result()
                thd = figures.get("thd_pct")
                if thd is None:
                    raise SweepError("%s %s rng=%d: no thd_pct" % (bench, corner, rng))
            except SweepError as error:
                failures.append(str(error))
                thd = "failed"
            rows.append({"corner": corner, "rng": rng, "source": "transistor", "vpp_mv": vpp,
                         "thd_pct": thd})

    with open(os.path.join(OUT, "thd_amplitude.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "rng", "source", "vpp_mv", "thd_pct"])
        for row in rows:
            thd = row["thd_pct"]
            writer.writerow([row["corner"], row["rng"], row["source"], row["vpp_mv"],
                             thd if thd == "failed" else "%.5g" % thd])
    with open(os.path.join(OUT, "dynamic_range.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "rng", "vpp_1pct_mv"])
        for corner in names:
            for rng in (0, 1):
                points = sorted((r["vpp_mv"], r["thd_pct"]) for r in rows
                                if r["corner"] == corner and r["rng"] == rng and
                                r["source"] == "model" and r["thd_pct"] != "failed")
                if len(points) != len(AMPLITUDES_MVPP):
                    value = "failed"
                else:
                    found = crossing(points)
                    value = "none" if found is None else "%.1f" % found
                writer.writerow([corner, rng, value])
    with open(os.path.join(OUT, "failures.txt"), "w") as handle:
        handle.write("".join(failure + "\n" for failure in failures))
    draw(rows, datetime.date.today().isoformat())
    for failure in failures:
        print("sweeps.py: %s" % failure, file=sys.stderr)
    print("sweeps.py: %d model points, %d transistor points, %d failed; build/sweeps/, %s"
          % (sum(1 for r in rows if r["source"] == "model"),
             sum(1 for r in rows if r["source"] == "transistor"), len(failures),
             os.path.relpath(PLOT, ROOT)))
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print("sweeps.py: %s" % error, file=sys.stderr)
        sys.exit(1)
