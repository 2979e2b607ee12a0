# ======================================================================
# plots.py
# datasheet curves from a sign-off run's raw files
# ======================================================================
"""Draw the datasheet's main curves from the raw files that `signoff run
signoff/lubfilter.toml` leaves in build/signoff/lubfilter/spec, into doc/plots."""

import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import rawfile  # noqa: E402

RUNS = os.path.join("build", "signoff", "lubfilter", "spec")
OUT = os.path.join("doc", "plots")
# benches with no row, which `signoff run` leaves out: tools/recorded.py runs them
RECORDED = os.path.join("build", "recorded")
RECORDED_BENCHES = ("hp",)
CORNERS = (("tt_27C_0v60", "tt 27 C 0.60 V", "-"),
           ("ss_0C_0v54", "ss 0 C 0.54 V", "--"),
           ("ff_70C_0v66", "ff 70 C 0.66 V", ":"))
RANGES = ((0, "2 kHz range"), (1, "20 kHz range"))


def folder(bench, corner, rng):
    if bench in RECORDED_BENCHES:
        path = os.path.join(RECORDED, "%s_%s_rng%d" % (bench, corner, rng), "spec", bench,
                            "%s_rng_%d.0" % (corner, rng))
        if not os.path.isdir(path):
            sys.exit("plots.py: %s: missing; run `make recorded` first" % path)
        return path
    path = os.path.join(RUNS, bench, "%s_rng_%d" % (corner, rng))
    if not os.path.isdir(path):
        sys.exit("plots.py: %s: missing; run `signoff run signoff/lubfilter.toml` first" % path)
    return path


def only_plot(path, kind, vectors):
    plots = [plot for plot in rawfile.read(path) if kind in plot.plotname]
    if len(plots) != 1:
        sys.exit("plots.py: %s: %d %s plots, expected one" % (path, len(plots), kind))
    for name in vectors:
        if plots[0].find(name) is None:
            sys.exit("plots.py: %s: no vector %s" % (path, name))
    return plots[0]


def response(bench, corner, rng):
    plot = only_plot(os.path.join(folder(bench, corner, rng), bench + ".raw"), "AC",
                     ("vout", "vin"))
    gain = np.abs(plot.vector("vout") / plot.vector("vin"))
    return plot.scale, 20 * np.log10(gain)


def plot_responses():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (rng, title) in zip(axes, RANGES):
        for corner, label, style in CORNERS:
            frequency, lowpass = response("lp", corner, rng)
            axis.semilogx(frequency, lowpass, "C0" + style, label="low-pass, " + label)
            frequency, bandpass = response("bp", corner, rng)
            axis.semilogx(frequency, bandpass, "C1" + style, label="band-pass, " + label)
            frequency, highpass = response("hp", corner, rng)
            axis.semilogx(frequency, highpass, "C2" + style, label="high-pass, " + label)
        axis.set_title(title)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-60, 5)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("V(VOUT) / input (dB)")
    axes[1].legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "responses.png"), dpi=110)


def plot_noise():
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for rng, title in RANGES:
        for corner, label, style in CORNERS:
            plot = only_plot(os.path.join(folder("noise", corner, rng), "noise.raw"), "Noise",
                             ("onoise_spectrum",))
            density = np.abs(plot.vector("onoise_spectrum")) * 1e9
            axis.loglog(plot.scale, density, ("C0" if rng == 0 else "C1") + style,
                        label="%s, %s" % (title, label))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("V(VOUT) noise (nV/√Hz)")
    axis.set_title(".noise estimate, low-pass", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "noise.png"), dpi=110)


def plot_loop():
    figure, axes = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for rng, title in RANGES:
        for corner, label, style in CORNERS:
            frequency, loop = measure.loop_gain(measure.Run(folder("loop", corner, rng)))
            phase = measure.loop_phase(loop)
            color = "C0" if rng == 0 else "C1"
            axes[0].semilogx(frequency, 20 * np.log10(np.abs(loop)), color + style,
                             label="%s, %s" % (title, label))
            axes[1].semilogx(frequency, phase, color + style)
    axes[0].axhline(0, color="k", linewidth=0.5)
    axes[1].axhline(180, color="k", linewidth=0.5)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=6)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "loop.png"), dpi=110)


def main():
    os.makedirs(OUT, exist_ok=True)
    plot_responses()
    plot_loop()
    plot_noise()
    print("plots.py: wrote responses.png, loop.png and noise.png in %s" % OUT)


if __name__ == "__main__":
    main()
