#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py
# gm/ID and gmb/ID sizing tables for SKY130 devices
# ----------------------------------------------------------------------------
"""Sweep four SKY130 MOS devices at the lubfilter corners and write tables.

Gate-driven table (<device>_<corner>_gate.csv), one row per L and |VGS|:
  source at 0 (NMOS) or VDD (PMOS), bulk at source, |VDS| = VDD/2,
  |VGS| = 0 .. VDD in 5 mV steps. Currents and voltages are magnitudes.
  gm, gds, gmb are the model's own small-signal values (BSIM4 gm, gds, gmbs).

Bulk-driven table (<device>_<corner>_bulk.csv), one row per L and bulk bias:
  PMOS: gate 0 V, source VDD/2 + 0.1 V, drain 0.1 V (|VDS| = VDD/2),
  NMOS mirrored: gate VDD, source VDD/2 - 0.1 V, drain VDD - 0.1 V.
  Source-bulk forward bias from -0.30 V (reverse) to +0.25 V in 5 mV steps.
  gmb is the model's gmbs (channel only); ib is the bulk terminal current,
  positive in the junctions' forward direction.

Inversion coefficient IC = ID / Ispec, Ispec = 2 n u Cox (W/L) UT^2 (EKV):
  n = 1 / (UT * max gm/ID) from the weak-inversion plateau of the gate sweep;
  Ispec = ID where gm/ID falls to 1/(0.5 + sqrt(1.25)) of that plateau, the
  EKV value at IC = 1. The gate sweep runs from -0.3 V to 1.5 V so that every
  device shows its plateau and reaches IC = 1; only rows 0..VDD are written.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

# ---- devices and geometry
DEVICES = [
    ("sky130_fd_pr__nfet_01v8", "n"),
    ("sky130_fd_pr__nfet_01v8_lvt", "n"),
    ("sky130_fd_pr__pfet_01v8", "p"),
    ("sky130_fd_pr__pfet_01v8_lvt", "p"),
]
# Minimum L and W in microns; the lvt limits follow the design's rule.
MINIMUM_L = {
    "sky130_fd_pr__nfet_01v8": 0.15,
    "sky130_fd_pr__nfet_01v8_lvt": 0.35,
    "sky130_fd_pr__pfet_01v8": 0.15,
    "sky130_fd_pr__pfet_01v8_lvt": 0.35,
}
MINIMUM_W = {
    "sky130_fd_pr__nfet_01v8": 0.42,
    "sky130_fd_pr__nfet_01v8_lvt": 0.42,
    "sky130_fd_pr__pfet_01v8": 0.42,
    "sky130_fd_pr__pfet_01v8_lvt": 0.42,
}
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 2.0
DIFFUSION = 0.29  # source/drain extension in um

# ---- corners
CORNERS = [
    ("tt_27C_0v60", "tt", 27.0, 0.60),
    ("ss_0C_0v54", "ss", 0.0, 0.54),
    ("ff_70C_0v66", "ff", 70.0, 0.66),
]

# ---- sweeps
STEP = 0.005
# The extraction sweep runs beyond 0..VDD: lvt devices still conduct in
# weak inversion at VGS = 0, and the regular PMOS reaches IC = 1 only near 1 V.
GATE_START = -0.3
GATE_STOP = 1.5
BULK_START = -0.30
BULK_STOP = 0.25
SOURCE_LIFT = 0.1  # bulk-driven source height above VDD/2
SUMMARY_LENGTHS = [1.0, 4.0]
SUMMARY_CURRENTS = [1e-9, 5e-9, 20e-9, 100e-9]  # per W/L = 1
SUMMARY_FORWARD = [-0.30, -0.10, 0.0, 0.10, 0.20, 0.25]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EKV_UNITY = 1.0 / (0.5 + math.sqrt(1.25))  # gm n UT / ID at IC = 1
EKV_WINDOW = (0.3, 0.7)  # moderate inversion, fraction of the plateau
EKV_TOLERANCE = 2.0  # IC fragile beyond this spread of Ispec

GATE_COLUMNS = [
    ("l_um", "%.3f"), ("w_um", "%.3f"), ("vds_V", "%.4f"), ("vgs_V", "%.4f"),
    ("id_A", "%.6e"), ("gm_S", "%.6e"), ("gds_S", "%.6e"), ("gmb_S", "%.6e"),
    ("gm_id_per_V", "%.6e"), ("gmb_gm", "%.6e"),
    ("id_per_wl_A", "%.6e"), ("id_per_w_A_per_um", "%.6e"), ("ic", "%.6e"),
]
BULK_COLUMNS = [
    ("l_um", "%.3f"), ("w_um", "%.3f"), ("vg_V", "%.4f"), ("vs_V", "%.4f"),
    ("vd_V", "%.4f"), ("vb_V", "%.4f"), ("vsb_forward_V", "%.4f"),
    ("id_A", "%.6e"), ("gm_S", "%.6e"), ("gds_S", "%.6e"), ("gmb_S", "%.6e"),
    ("gmb_id_per_V", "%.6e"), ("gmb_gm", "%.6e"),
    ("id_per_wl_A", "%.6e"), ("id_per_w_A_per_um", "%.6e"), ("ib_A", "%.6e"),
]


class TableError(Exception):
    """A failed run or a table that would be incomplete."""


def points(start, stop):
    return int(round((stop - start) / STEP)) + 1


def instances():
    """(tag, device, polarity, L) for every legal device and length."""
    result = []
    for index, (device, polarity) in enumerate(DEVICES):
        if WIDTH < MINIMUM_W[device]:
            continue
        for length in LENGTHS:
            if length >= MINIMUM_L[device]:
                tag = "%d_%s" % (index, ("%g" % length).replace(".", "p"))
                result.append((tag, device, polarity, length))
    return result


def geometry():
    area = WIDTH * DIFFUSION
    perimeter = 2.0 * (WIDTH + DIFFUSION)
    return "w=%g l=%%g ad=%g as=%g pd=%g ps=%g" % (WIDTH, area, area, perimeter, perimeter)


def probe(tag, device, quantity):
    return "@m.x%s.m%s[%s]" % (tag, device, quantity)


def deck(corner, library):
    """One deck per corner: both benches, two dc sweeps, one library load."""
    name, process, temperature, vdd = corner
    shape = geometry()
    lines = [
        "* lubfilter device tables, corner %s" % name,
        ".lib %s %s" % (library, process),
        ".temp %g" % temperature,
        "",
        "* gate bench",
        "vgs gn 0 0",
        "vddg sp 0 %g" % vdd,
        "egp gp 0 sp gn 1",
        "vdn dn 0 %g" % (vdd / 2),
        "vdp dp 0 %g" % (vdd / 2),
        "",
        "* bulk bench",
        "vfwd f 0 0",
        "vsbn sbn 0 %g" % (vdd / 2 - SOURCE_LIFT),
        "vgbn gbn 0 %g" % vdd,
        "vdbn dbn 0 %g" % (vdd - SOURCE_LIFT),
        "ebn bn sbn f 0 1",
        "vsbp sbp 0 %g" % (vdd / 2 + SOURCE_LIFT),
        "vgbp gbp 0 0",
        "vdbp dbp 0 %g" % SOURCE_LIFT,
        "ebp sbp bp f 0 1",
        "",
    ]
    gate_vectors = []
    bulk_vectors = []
    for tag, device, polarity, length in instances():
        size = shape % length
        # ammeters oriented so that |ID| and forward ib read positive
        if polarity == "n":
            lines.append("vdg%s dn dg%s 0" % (tag, tag))
            lines.append("xg%s dg%s gn 0 0 %s %s" % (tag, tag, device, size))
            lines.append("vdb%s dbn db%s 0" % (tag, tag))
            lines.append("vbb%s bn bb%s 0" % (tag, tag))
            lines.append("xb%s db%s gbn sbn bb%s %s %s" % (tag, tag, tag, device, size))
        else:
            lines.append("vdg%s dg%s dp 0" % (tag, tag))
            lines.append("xg%s dg%s gp sp sp %s %s" % (tag, tag, device, size))
            lines.append("vdb%s db%s dbp 0" % (tag, tag))
            lines.append("vbb%s bb%s bp 0" % (tag, tag))
            lines.append("xb%s db%s gbp sbp bb%s %s %s" % (tag, tag, tag, device, size))
        gate_vectors += ["vdg%s#branch" % tag] + [
            probe("g" + tag, device, q) for q in ("gm", "gds", "gmbs")]
        bulk_vectors += ["vdb%s#branch" % tag, "vbb%s#branch" % tag] + [
            probe("b" + tag, device, q) for q in ("gm", "gds", "gmbs")]
    lines.append("")
    for vector in gate_vectors + bulk_vectors:
        lines.append(".save %s" % vector)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=8",
        "dc vgs %g %g %g" % (GATE_START, GATE_STOP, STEP),
        "wrdata %s_gate.txt %s" % (name, " ".join(gate_vectors)),
        "dc vfwd %g %g %g" % (BULK_START, BULK_STOP, STEP),
        "wrdata %s_bulk.txt %s" % (name, " ".join(bulk_vectors)),
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_wrdata(path, expected_rows, expected_columns, label):
    if not os.path.isfile(path):
        raise TableError("%s: ngspice wrote no %s" % (label, path))
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(names) != expected_columns + 1:
        raise TableError("%s: %d columns in %s, expected %d"
                         % (label, len(names), path, expected_columns + 1))
    if len(rows) != expected_rows:
        raise TableError("%s: sweep is short: %d rows in %s, expected %d"
                         % (label, len(rows), path, expected_rows))
    for number, row in enumerate(rows):
        if len(row) != len(names):
            raise TableError("%s: row %d of %s has %d values, expected %d"
                             % (label, number + 1, path, len(row), len(names)))
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise TableError("%s: unreadable number in %s (%s)" % (label, path, error))
    if not np.all(np.isfinite(data)):
        raise TableError("%s: NaN or infinite value in %s" % (label, path))
    return dict(zip(names, data.T))


def run_corners(work, library, jobs):
    """Write one deck per corner and run at most `jobs` ngspice at once."""
    os.makedirs(work, exist_ok=True)
    pending = list(CORNERS)
    running = []
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    failures = []
    while pending or running:
        while pending and len(running) < jobs:
            corner = pending.pop(0)
            name = corner[0]
            for suffix in ("_gate.txt", "_bulk.txt"):
                target = os.path.join(work, name + suffix)
                if os.path.exists(target):
                    os.remove(target)
            deck_path = os.path.join(work, name + ".sp")
            with open(deck_path, "w") as handle:
                handle.write(deck(corner, library))
            log = open(os.path.join(work, name + ".log"), "w")
            process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=work,
                                       stdout=log, stderr=subprocess.STDOUT,
                                       env=environment)
            running.append((corner, process, log))
        corner, process, log = running.pop(0)
        code = process.wait()
        log.close()
        if code != 0:
            failures.append("%s: ngspice exited with %d (see %s)"
                            % (corner[0], code, os.path.join(work, corner[0] + ".log")))
    for corner in CORNERS:
        if any(failure.startswith(corner[0] + ":") for failure in failures):
            continue
        log = os.path.join(work, corner[0] + ".log")
        with open(log) as handle:
            for line in handle:
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
                    failures.append("%s: ngspice reported '%s' (see %s)"
                                    % (corner[0], line.strip(), log))
                    break
    if failures:
        raise TableError("; ".join(failures))


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


def crossing(x, y, level):
    """First x where y falls through level, linear in y; None if never."""
    below = np.nonzero(y <= level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    k = below[0]
    return x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])


def specific_current(vgs, current, gm, ut, label):
    """EKV n and Ispec from the weak-inversion plateau of gm/ID."""
    ratio = gm / current
    peak = int(np.argmax(ratio))
    if peak == 0:
        raise TableError("%s: gm/ID still rises at |VGS| = %g V, no plateau"
                         % (label, GATE_START))
    plateau = ratio[peak]
    slope = 1.0 / (plateau * ut)
    normalised = ratio[peak:] / plateau
    log_current = crossing(np.log(current[peak:]), normalised, EKV_UNITY)
    if log_current is None:
        raise TableError("%s: gm/ID never falls to the IC = 1 level by |VGS| = %g V"
                         % (label, GATE_STOP))
    unity = math.exp(log_current)
    # check: Ispec implied by each moderate-inversion point through EKV
    window = (normalised > EKV_WINDOW[0]) & (normalised < EKV_WINDOW[1])
    below = np.nonzero(normalised < EKV_WINDOW[0])[0]
    window &= np.arange(len(normalised)) < (below[0] if len(below) else len(normalised))
    g = normalised[window]
    if len(g) < 5:
        raise TableError("%s: fewer than 5 points in moderate inversion" % label)
    check = current[peak:][window] / ((1.0 / g) * (1.0 / g - 1.0)) / unity
    spread = (float(check.min()), float(check.max()))
    return slope, unity, peak, spread


def interpolate_log(current, values, target):
    """Value at a current by log-linear interpolation; None out of range."""
    logs = np.log(current)
    if not (logs[0] <= math.log(target) <= logs[-1]):
        return None
    return float(np.interp(math.log(target), logs, values))


def build(work, tables):
    """Turn the raw sweeps into CSV tables and the summary text."""
    gate_rows = points(GATE_START, GATE_STOP)
    bulk_rows = points(BULK_START, BULK_STOP)
    members = instances()
    files = {}
    summary = []
    for name, _, temperature, vdd in CORNERS:
        ut = thermal_voltage(temperature)
        gate = read_wrdata(os.path.join(work, name + "_gate.txt"), gate_rows,
                           4 * len(members), name)
        bulk = read_wrdata(os.path.join(work, name + "_bulk.txt"), bulk_rows,
                           5 * len(members), name)
        vgs = gate["v-sweep"]
        forward = bulk["v-sweep"]
        if abs(vgs[0] - GATE_START) > 1e-6 or abs(vgs[-1] - GATE_STOP) > 1e-6:
            raise TableError("%s: gate sweep runs %g..%g V" % (name, vgs[0], vgs[-1]))
        if abs(forward[0] - BULK_START) > 1e-6 or abs(forward[-1] - BULK_STOP) > 1e-6:
            raise TableError("%s: bulk sweep runs %g..%g V" % (name, forward[0], forward[-1]))
        kept = (vgs > -1e-9) & (vgs <= vdd + 1e-9)
        for device, polarity in DEVICES:
            gate_table = []
            bulk_table = []
            for tag, member, _, length in members:
                if member != device:
                    continue
                label = "%s %s L=%g" % (device, name, length)
                ratio_wl = WIDTH / length
                current = gate["vdg%s#branch" % tag]
                gm = gate[probe("g" + tag, device, "gm")]
                gds = gate[probe("g" + tag, device, "gds")]
                gmb = gate[probe("g" + tag, device, "gmbs")]
                if np.any(current <= 0) or np.any(gm <= 0):
                    raise TableError("%s: non-positive ID or gm in the gate sweep" % label)
                slope, unity, peak, spread = specific_current(vgs, current, gm, ut, label)
                if np.any(np.diff(current[peak:]) <= 0):
                    raise TableError("%s: ID not rising with |VGS| above %.3f V"
                                     % (label, vgs[peak]))
                inversion = current / unity
                block = np.column_stack([
                    np.full(kept.sum(), length), np.full(kept.sum(), WIDTH),
                    np.full(kept.sum(), vdd / 2), vgs[kept], current[kept],
                    gm[kept], gds[kept], gmb[kept], (gm / current)[kept],
                    (gmb / gm)[kept], (current / ratio_wl)[kept],
                    (current / WIDTH)[kept], inversion[kept]])
                gate_table.append(block)

                b_current = bulk["vdb%s#branch" % tag]
                b_junction = bulk["vbb%s#branch" % tag]
                b_gm = bulk[probe("b" + tag, device, "gm")]
                b_gds = bulk[probe("b" + tag, device, "gds")]
                b_gmb = bulk[probe("b" + tag, device, "gmbs")]
                if np.any(b_current <= 0) or np.any(b_gm <= 0):
                    raise TableError("%s: non-positive ID or gm in the bulk sweep" % label)
                if polarity == "p":
                    source = vdd / 2 + SOURCE_LIFT
                    gate_bias, drain, bulk_bias = 0.0, SOURCE_LIFT, source - forward
                else:
                    source = vdd / 2 - SOURCE_LIFT
                    gate_bias, drain, bulk_bias = vdd, vdd - SOURCE_LIFT, source + forward
                size = len(forward)
                block = np.column_stack([
                    np.full(size, length), np.full(size, WIDTH), np.full(size, gate_bias),
                    np.full(size, source), np.full(size, drain), bulk_bias, forward,
                    b_current, b_gm, b_gds, b_gmb, b_gmb / b_current, b_gmb / b_gm,
                    b_current / ratio_wl, b_current / WIDTH, b_junction])
                bulk_table.append(block)
                if length in SUMMARY_LENGTHS:
                    rising = slice(peak, None)
                    summary += summary_block(device, polarity, name, vdd, length, slope,
                                             unity / ratio_wl, spread, vgs[rising],
                                             current[rising], gm[rising], gmb[rising],
                                             forward, b_current, b_gm, b_gmb, b_junction,
                                             gate_bias, source, drain)
            for kind, table, columns in (("gate", gate_table, GATE_COLUMNS),
                                         ("bulk", bulk_table, BULK_COLUMNS)):
                data = np.vstack(table)
                if not np.all(np.isfinite(data)):
                    raise TableError("%s %s %s: NaN in the table" % (device, name, kind))
                path = os.path.join(tables, "%s_%s_%s.csv" % (device, name, kind))
                files[path] = (data, columns)
    return files, summary


def summary_block(device, polarity, corner, vdd, length, slope, unit_specific, spread,
                  vgs, current, gm, gmb, forward, b_current, b_gm, b_gmb, b_junction,
                  gate_bias, source, drain):
    ratio_wl = WIDTH / length
    fragile = not (1.0 / EKV_TOLERANCE <= spread[0] and spread[1] <= EKV_TOLERANCE)
    lines = [
        "%s  %s  W/L = %g/%g  n = %.3f  Ispec/(W/L) = %.3g nA  EKV check %.2f..%.2f%s"
        % (device, corner, WIDTH, length, slope, unit_specific * 1e9, spread[0], spread[1],
           "  IC FRAGILE: size by ID/(W/L)" if fragile else ""),
        "  ID/(W/L)   |VGS| V   gm/ID 1/V   IC        gmb/gm   gmb/ID 1/V",
    ]
    per_square = current / ratio_wl
    for target in SUMMARY_CURRENTS:
        v = interpolate_log(per_square, vgs, target)
        if v is None:
            lines.append("  %5.0f nA   out of sweep" % (target * 1e9))
            continue
        efficiency = interpolate_log(per_square, gm / current, target)
        ratio = interpolate_log(per_square, gmb / gm, target)
        mark = " *" if v > vdd + 1e-9 else ""
        lines.append("  %5.0f nA   %6.3f    %6.2f      %-8.3g  %.3f    %5.2f%s"
                     % (target * 1e9, v, efficiency, target / unit_specific, ratio,
                        ratio * efficiency, mark))
    if polarity == "p":
        lines.append("  bulk-driven: gate %.2f V, source %.2f V, drain %.2f V"
                     % (gate_bias, source, drain))
        lines.append("  VSB fwd V   ID nA      gmb/ID 1/V   gmb/gm   Ibulk A")
        for target in SUMMARY_FORWARD:
            k = int(np.argmin(np.abs(forward - target)))
            lines.append("  %+6.2f     %-9.4g  %6.2f       %.3f    %.3g"
                         % (forward[k], b_current[k] * 1e9, b_gmb[k] / b_current[k],
                            b_gmb[k] / b_gm[k], b_junction[k]))
    lines.append("")
    return lines


def header_text(vdds):
    return [
        "lubfilter device tables (tools/tables.py)",
        "",
        "Gate-driven: bulk at source, |VDS| = VDD/2, W = %g um; |VGS| for a given"
        % WIDTH,
        "ID/(W/L) by log interpolation (* marks |VGS| above the corner's VDD).",
        "gm/ID and gmb/gm at that current, bulk at source; gm, gds, gmbs from the model.",
        "n = 1/(UT max gm/ID), weak-inversion plateau of a gate sweep from -0.3 V.",
        "Ispec = ID where gm/ID = 0.618 of the plateau (EKV IC = 1); IC = ID/Ispec.",
        "EKV check: min..max of the Ispec that EKV infers from each point with gm/ID",
        "at %g..%g of the plateau, over Ispec; outside 1/%g..%g the IC is marked fragile."
        % (EKV_WINDOW[0], EKV_WINDOW[1], EKV_TOLERANCE, EKV_TOLERANCE),
        "The model's gm/ID falls slowly across weak inversion (n grows with VGS), so",
        "gm/ID at the current is the figure to size with; n is the plateau value.",
        "n - 1 exceeds gmb/gm: the model's gate slope includes interface-trap terms.",
        "Bulk-driven PMOS: gate 0 V, source VDD/2 + %g V, drain %g V; ID and gmbs"
        % (SOURCE_LIFT, SOURCE_LIFT),
        "from the model; Ibulk is the bulk terminal current, positive when forward.",
        "NMOS bulk tables mirror this: gate VDD, source VDD/2 - %g V, drain VDD - %g V."
        % (SOURCE_LIFT, SOURCE_LIFT),
        "Corners: " + ", ".join("%s (VDD %.2f V)" % (n, v) for n, v in vdds),
        "",
    ]


def write_all(files, summary, tables):
    """Stage every file, then replace the output folder in one step."""
    staging = tables.rstrip("/") + ".partial"
    if os.path.exists(staging):
        shutil.rmtree(staging)
    os.makedirs(staging)
    written = []
    for path, (data, columns) in sorted(files.items()):
        target = os.path.join(staging, os.path.basename(path))
        names = ",".join(c for c, _ in columns)
        np.savetxt(target, data, fmt=",".join(f for _, f in columns), header=names,
                   comments="")
        written.append(path)
    summary_path = os.path.join(tables, "summary.txt")
    header = header_text([(c[0], c[3]) for c in CORNERS])
    with open(os.path.join(staging, "summary.txt"), "w") as handle:
        handle.write("\n".join(header + summary))
    written.append(summary_path)
    if os.path.exists(tables):
        old = tables.rstrip("/") + ".old"
        if os.path.exists(old):
            shutil.rmtree(old)
        os.rename(tables, old)
        os.rename(staging, tables)
        shutil.rmtree(old)
    else:
        os.rename(staging, tables)
    return written


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(root, "build", "tables"))
    parser.add_argument("--work", default=os.path.join(root, "build", "work_tables"))
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    options = parser.parse_args()

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("tables: PDK_ROOT is not set")
    library = os.path.join(kit, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(library):
        sys.exit("tables: no model library at %s" % library)
    if shutil.which("ngspice") is None:
        sys.exit("tables: ngspice is not on PATH")

    start = time.time()
    try:
        run_corners(options.work, library, options.jobs)
        files, summary = build(options.work, options.out)
        written = write_all(files, summary, options.out)
    except TableError as error:
        sys.exit("tables: FAILED: %s; %s left as it was" % (error, options.out))
    for path in written:
        print("wrote %s" % os.path.relpath(path, root))
    print("tables: %d files in %.1f s" % (len(written), time.time() - start))


if __name__ == "__main__":
    main()
