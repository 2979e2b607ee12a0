# ======================================================================
# results.py
# Results tables of README and datasheet from the last runs
# ======================================================================
"""python3 tools/results.py [--check]

Reads the last `signoff run` of each configuration under build/signoff/ (spec/values.csv,
each bench's post.log, the model bench's command.log) and the last `make sweeps`
(build/sweeps/), and rewrites the tables between the 'results:NAME' markers of README.md
and doc/datasheet.md. With --check it only reports whether the files are up to date.
A file or figure that a table needs and that is missing stops it with exit status 1;
only a run that is absent as a whole gives cells that read "not run", and it is named on
stderr.
"""

import csv
import datetime
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGETS = ("README.md", os.path.join("doc", "datasheet.md"))
MARKER = re.compile(r"(<!-- results:(\w+) begin -->\n)(.*?)(<!-- results:\2 end -->)", re.S)
RANGE_SUFFIX = re.compile(r"_(2k|20k)(?=_|$)")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
CORNER_SHORT = {"tt_27C_0v60": "tt", "ss_0C_0v54": "ss", "ff_70C_0v66": "ff"}
RANGES = ((0, "2 kHz"), (1, "20 kHz"))
TYPICAL = "tt_27C_0v60"
NOT_RUN = "not run"

# ---- make sweeps: THD against amplitude, and the amplitude at 1 % THD
SWEEPS = os.path.join("build", "sweeps")
DYNAMIC_RANGE_COLUMNS = ("corner", "rng", "vpp_1pct_mv")
SWEEP_TOP_MVPP = 600.0                   # the sweep's greatest amplitude
SWEEP_SOURCE = "model"                   # make sweeps runs on the behavioural model

# row labels by name, the range taken out (crossing rows drop their x_)
LABELS = {
    "bp_fc_R": "band-pass centre, untrimmed",
    "lp_gain_R": "low-pass gain at f0/10",
    "psr_R": "supply rejection at f0/2",
    "psr_R_stretch": "stretch: supply rejection at f0/2",
    "thd_R": "THD, 300 mVpp at f0/10",
    "thd400_R_stretch": "stretch: THD, 400 mVpp at f0/10, tt",
    "noise_R": "output noise, 10 Hz to 10 f0 (.noise estimate)",
    "idd_R": "supply current at tt",
    "idd_R_corners": "supply current at every corner",
    "offset_sigma_R": "X-to-Y offset sigma, 30 samples at tt",
    "offset_mean_R": "X-to-Y offset mean, 30 samples at tt",
    "pm_R": "follower phase margin",
    "ccii_pm": "follower phase margin",
    "startup_R": "start-up from 0 V, 100 µs supply ramp",
    "startup_mc_R": "start-up, 100 µs supply ramp, each of 30 samples at tt",
    "psr_mc_R": "supply rejection, each of 30 samples at tt",
    "model_fc_R": "model against transistors, centre frequency",
    "late_vcm_R": "VOUT - VLP with VCM 5 ms late and 15 mV offset",
    "q_R": "Q from the -3 dB bandwidth",
    "follower_vds_R": "follower's least drain-source voltage over 300 mVpp",
}

# datasheet labels by bench figure
FIGURES = {
    "bp.fc_hz": "band-pass centre frequency, untrimmed",
    "bp.q": "Q from the band-pass −3 dB bandwidth",
    "lp.gain_db": "low-pass gain at f_nom/10",
    "psr.psr_db": "supply rejection to VOUT at f_nom/2",
    "thd.thd_pct": "THD, 300 mVpp at f_nom/10",
    "thd400.thd_pct": "THD, 400 mVpp at f_nom/10",
    "noise.vn_uvrms": "output noise, rms, 10 Hz to 10 f_nom (.noise estimate)",
    "idd.idd_na": "supply current",
    "loop.pm_deg": "follower loop phase margin",
    "startup.t_start_ms": "start-up time from 0 V, 100 µs supply ramp",
    "late.vout_vlp_mv": "VOUT − VLP with VCM 5 ms late, ±15 mV offset",
    "thd.vds_min_ut": "follower's least \\|VDS\\| over 300 mVpp",
    "offset.vos_mv": "X-to-Y offset V(X) − V(P)",
    "offset.vout_vos_mv": "output offset V(VOUT) − V(VLP)",
}

# figures that benches print beside their rows: (figure, label, unit)
RECORDED = (
    ("bp.peak_gain_db", "band-pass peak gain", "dB"),
    ("loop.t0", "follower loop gain at low frequency", ""),
    ("loop.ugf_hz", "follower loop unity-gain frequency", "Hz"),
    ("loop.zx_kohm", "X-port impedance at f_nom", "kΩ"),
)
# benches that no row reads, run by tools/recorded.py (`make recorded`) into build/recorded:
# (bench, figure, run in each range, label, unit)
RECORDED_RUNS = (
    ("hp", "gain_db", True, "high-pass gain at 10 f_nom", "dB"),
    ("psrdiv", "psr_db", True, "band-pass supply rejection, VCM from an unfiltered 1 MΩ "
     "VDD/2 divider", "dB"),
    ("rangestep", "kick_up_mv", False, "RANGE step to the 20 kHz range, V(VOUT) − V(VLP) kick",
     "mV"),
    ("rangestep", "settle_up_ms", False, "RANGE step to the 20 kHz range, settling to 2 mV",
     "ms"),
    ("rangestep", "kick_down_mv", False, "RANGE step to the 2 kHz range, V(VOUT) − V(VLP) kick",
     "mV"),
    ("rangestep", "settle_down_ms", False, "RANGE step to the 2 kHz range, settling to 2 mV",
     "ms"),
)
RECORDED_FOLDER = os.path.join("build", "recorded")
# sample figures with no row, shown beside the mismatch rows
RECORDED_SAMPLES = (("offset.vout_vos_mv", "mV"),)

# the conveyor's figures from the model bench: (name, label, unit, scale to unit)
CONVEYOR = (
    ("beta0", "voltage transfer β0, Y to X", "", 1.0),
    ("beta_f3db_hz", "β −3 dB bandwidth", "kHz", 1e-3),
    ("alpha0", "current transfer α0, X to Z", "", 1.0),
    ("alpha_f3db_hz", "α −3 dB bandwidth", "kHz", 1e-3),
    ("rx_kohm", "X resistance RX", "kΩ", 1.0),
    ("lx_h", "X inductance LX", "H", 1.0),
    ("ry_gohm", "Y resistance RY", "GΩ", 1.0),
    ("rz_mohm", "Z resistance RZ", "MΩ", 1.0),
    ("ccii_power_nw", "conveyor power", "nW", 1.0),
)
# "This Work" column of Table 5 of "A 0.3 V Nanowatt Bulk-Driven CCII in 0.18-um CMOS
# for Ultra-Low-Power Current-Mode Interfaces" (post-layout simulation, 0.30 V)
REFERENCE_SUPPLY_V = "0.30"
REFERENCE = {
    "beta0": "0.9452",
    "beta_f3db_hz": "22.95",
    "alpha0": "0.9609",
    "alpha_f3db_hz": "63.95",
    "rx_kohm": "46730",
    "ry_gohm": "392",
    "rz_mohm": "1204",
    "ccii_power_nw": "2.388",
    "lx_h": "–",
}

# the model's agreement with the transistors, from the model bench: (name, label, unit)
AGREEMENT = (
    ("fc_transistor_hz", "band-pass centre, transistors", "Hz"),
    ("fc_model_hz", "band-pass centre, model", "Hz"),
    ("fc_err_pct", "centre frequency, \\|model / transistors − 1\\|", "%"),
    ("q_err_pct", "Q, \\|model / transistors − 1\\|", "%"),
    ("lp_gain_err_db", "low-pass gain at f_nom/10, model − transistors", "dB"),
    ("psr_err_db", "supply rejection at f_nom/2, model − transistors", "dB"),
)
AGREEMENT_ROWS = {"fc_err_pct": "model_fc_%s"}


class Missing(Exception):
    pass


def relative(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def note(text):
    print("results.py: %s" % text, file=sys.stderr)


# ---- configurations

def load_toml(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def parts_of(config):
    top = load_toml("signoff/%s.toml" % config)
    return ([load_toml(top["include"])] if "include" in top else []) + [top]


def rows_of(config):
    """Rows of signoff/CONFIG.toml and its include, in file order: name -> row."""
    rows = {}
    for part in parts_of(config):
        for row in part.get("spec", []):
            rows[row["name"]] = row
    return rows


def corners_of(config):
    """Corners of CONFIG in file order: name -> supply in volts."""
    corners = {}
    for part in parts_of(config):
        for corner in part.get("corner", []):
            corners[corner["name"]] = float(corner["vdd"])
    return corners


def drawn_cells(config):
    """Cells that CONFIG lists with a layout: signoff simulates their extraction."""
    top = load_toml("signoff/%s.toml" % config)
    return [cell["name"] for cell in top.get("cell", []) if cell.get("layout")]


def netlist_text(config, netlist):
    """What a row was simulated on. signoff writes 'schematic' when any block of the
    deck is schematic; the cells listed with a layout were still extracted."""
    if netlist == "layout" or (netlist == "schematic" and drawn_cells(config)):
        return "extraction"
    return netlist


# ---- signoff's values and the runs' logs

def spec_folder(config):
    return os.path.join(ROOT, "build", "signoff", config, "spec")


def sweeps_folder():
    return os.path.join(ROOT, SWEEPS)


def run_stamp(path):
    return datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()


def values_of(config):
    path = os.path.join(spec_folder(config), "values.csv")
    if not os.path.isfile(path):
        raise Missing("%s: missing; run `signoff run signoff/%s.toml` first"
                      % (relative(path), config))
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except ValueError:
                continue
            values.setdefault(record["row"], []).append(
                (number, record["where"], netlist_text(config, record["netlist"])))
    return values, run_stamp(path)


def read_figures(path, names):
    """NAMES from the 'name = number' lines of a bench or command log."""
    if not os.path.isfile(path):
        raise Missing("%s: missing" % relative(path))
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise Missing("%s: no figure %s" % (relative(path), name))
        try:
            value = float(found[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise Missing("%s: %s = %s is not a finite number"
                          % (relative(path), name, found[name]))
        figures[name] = value
    return figures


def run_path(spec, bench, corner, rng, log, sample=None, ibias=None):
    """BENCH's LOG at one corner and range, at IBIAS (text as signoff names it, as in
    CORNER_ibias_4e-09_rng_0) or at the deck's own. `signoff run` names the folder
    CORNER_rng_0, `signoff sim --at rng=0` CORNER_rng_0.0; either is read."""
    paths = []
    for rng_text in ("%d" % rng, "%d.0" % rng):
        name = "%s%s_rng_%s" % (corner, "" if ibias is None else "_ibias_%s" % ibias, rng_text)
        if sample is not None:
            name += "_sample_%d" % sample
        paths.append(os.path.join(spec, bench, name, log))
    return next((path for path in paths if os.path.isfile(path)), paths[0])


def bench_figures(spec, bench, corners, names, log="post.log"):
    """NAMES of BENCH at every corner and range: (corner, rng) -> {name: value}."""
    return {(corner, rng): read_figures(run_path(spec, bench, corner, rng, log), names)
            for corner in corners for rng, _ in RANGES}


def sample_figures(spec, bench, corner, rng, samples, name):
    """NAME of BENCH over the mismatch samples 1 to SAMPLES."""
    return [read_figures(run_path(spec, bench, corner, rng, "post.log", sample), [name])[name]
            for sample in range(1, samples + 1)]


def model_figures(spec, corners, names):
    """NAMES of the model bench at every corner and range, or None when the model
    bench was not run at all (no spec/model folder)."""
    if not os.path.isdir(os.path.join(spec, "model")):
        return None
    return bench_figures(spec, "model", corners, names, log="command.log")


def dynamic_range(folder, corners):
    """Amplitude at 1 % THD from FOLDER/dynamic_range.csv: (corner, rng) -> mVpp, or
    None where 1 % is not reached within the sweep. None when FOLDER is absent."""
    if not os.path.isdir(folder):
        return None
    path = os.path.join(folder, "dynamic_range.csv")
    if not os.path.isfile(path):
        raise Missing("%s: missing" % relative(path))
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or \
                not set(DYNAMIC_RANGE_COLUMNS) <= set(reader.fieldnames):
            raise Missing("%s: header is not %s" % (relative(path),
                                                    ",".join(DYNAMIC_RANGE_COLUMNS)))
        for line, record in enumerate(reader, 2):
            where = "%s line %d" % (relative(path), line)
            if any(record.get(column) is None for column in DYNAMIC_RANGE_COLUMNS):
                raise Missing("%s: too few fields" % where)
            corner = record["corner"].strip()
            rng = record["rng"].strip()
            if rng not in ("0", "1"):
                raise Missing("%s: range %r is not 0 or 1" % (where, rng))
            text = record["vpp_1pct_mv"].strip()
            if text.lower() in ("", "none"):
                value = None
            else:
                try:
                    value = float(text)
                except ValueError:
                    value = math.nan
                if not 0 < value <= SWEEP_TOP_MVPP:
                    raise Missing("%s: amplitude %r is not within 0 to %g mVpp"
                                  % (where, text, SWEEP_TOP_MVPP))
            if (corner, int(rng)) in found:
                raise Missing("%s: %s rng=%s given twice" % (where, corner, rng))
            found[(corner, int(rng))] = value
    for corner in corners:
        for rng, _ in RANGES:
            if (corner, rng) not in found:
                raise Missing("%s: no line for %s rng=%d" % (relative(path), corner, rng))
    return found


def figure_of_merit(vdd, idd_na, f0_hz, noise_uvrms, vpp_mv):
    """Power, dynamic range and P / (2 f0 DR) in joules, for a second-order filter whose
    dynamic range is the rms amplitude at 1 % THD over the integrated output noise."""
    power = vdd * idd_na * 1e-9
    amplitude = vpp_mv * 1e-3 / (2 * math.sqrt(2))
    ratio = amplitude / (noise_uvrms * 1e-6)
    return power, ratio, power / (2 * f0_hz * ratio)


# ---- number and limit text

def shortfall(row, value):
    """How far VALUE lies inside its bounds, relative to the bound (negative outside)."""
    margins = []
    if "min" in row:
        margins.append((value - row["min"]) / max(abs(row["min"]), 1e-30))
    if "max" in row:
        margins.append((row["max"] - value) / max(abs(row["max"]), 1e-30))
    return min(margins) if margins else 0.0


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and \
        ("max" not in row or value <= row["max"])


def number(value):
    if value == 0 or not math.isfinite(value):
        return "%g" % value
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return "%.*f" % (min(digits, 3), value)


def limit_text(row):
    if "min" in row and "max" in row:
        return "%g to %g" % (row["min"], row["max"])
    if "min" in row:
        return "≥ %g" % row["min"]
    return "≤ %g" % row["max"]


def unit_text(unit):
    return {"uV": "µV"}.get(unit, unit)


def where_text(where):
    words = where.split()
    text = CORNER_SHORT.get(words[0], words[0])
    if "sample" in words:
        text += " sample %s" % words[words.index("sample") + 1]
    return text


def corner_of(where):
    return where.split()[0]


def source_line(config, stamp, extra=""):
    return ("Generated by tools/results.py from build/signoff/%s/spec%s, the run "
            "`signoff run signoff/%s.toml` of %s." % (config, extra, config, stamp))


# ---- README: worst value of each row

def worst(row, found):
    """Worst value of a row: the one with the least margin, with where and netlist."""
    return min(found, key=lambda item: shortfall(row, item[0]))


def cell(row, found):
    if not found:
        return NOT_RUN, None, None
    value, where, netlist = worst(row, found)
    text = "%s %s" % (number(value), where_text(where))
    if len(found) > 1:
        low = min(item[0] for item in found)
        high = max(item[0] for item in found)
        text += " (%s to %s)" % (number(low), number(high))
    return text, all(holds(row, item[0]) for item in found), netlist


def status(row, verdicts):
    if any(verdict is None for verdict in verdicts):
        return NOT_RUN
    met = all(verdicts)
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "**missed**"


def paired_table(config):
    rows = rows_of(config)
    values, stamp = values_of(config)
    lines = ["| row | limit | unit | 2 kHz range | 20 kHz range | source | status |",
             "|---|---|---|---|---|---|---|"]
    done = set()
    for name, row in rows.items():
        key = RANGE_SUFFIX.sub("_R", name, count=1)
        if key in done:
            continue
        done.add(key)
        pair = [key.replace("_R", suffix, 1) for suffix in ("_2k", "_20k")]
        if key == name:
            pair = [name, None]
        cells, verdicts, netlists = [], [], set()
        found_all = values.get(name, [])
        # one row over both ranges: its values split by the range they were run at
        both = pair[1] is None and row.get("at", {}).get("rng") == [0, 1]
        for index, member in enumerate(pair):
            if both:
                member = name
                found = [item for item in found_all if "rng=%d" % index in item[1].split()]
            elif member is None or member not in rows:
                cells.append("")
                continue
            else:
                found = values.get(member, [])
            text, verdict, netlist = cell(rows[member], found)
            cells.append(text)
            verdicts.append(verdict)
            if netlist:
                netlists.add(netlist)
        about = LABELS.get(re.sub(r"^x_", "", key), row.get("about", name).split(",")[0])
        limits = []
        for member in pair:
            if member in rows and limit_text(rows[member]) not in limits:
                limits.append(limit_text(rows[member]))
        lines.append("| %s | %s | %s | %s | %s | %s | %s |" % (
            about, " / ".join(limits), row.get("unit", ""), cells[0], cells[1],
            ", ".join(sorted(netlists)) or "", status(row, verdicts)))
    source = source_line(config, stamp, "/values.csv") + (
        " Each cell gives the worst value with its corner, then the least and greatest "
        "over the corners and samples.")
    return "\n".join(["", source, ""] + lines + [""]) + "\n"


def corner_table(config, names):
    rows = rows_of(config)
    values, stamp = values_of(config)
    corners = []
    for name in names:
        for _, where, _ in values.get(name, []):
            if corner_of(where) not in corners:
                corners.append(corner_of(where))
    lines = ["| row | unit | %s | source |" % " | ".join(corners),
             "|---|---|%s---|" % ("---|" * len(corners))]
    for name in names:
        found = {corner_of(where): (value, netlist)
                 for value, where, netlist in values.get(name, [])}
        netlists = sorted({netlist for _, netlist in found.values()})
        lines.append("| %s | %s | %s | %s |" % (
            LABELS.get(RANGE_SUFFIX.sub("_R", name, count=1), name) +
            (", 2 kHz range" if "_2k" in name else ", 20 kHz range"), rows[name].get("unit", ""),
            " | ".join(number(found[c][0]) if c in found else "" for c in corners),
            ", ".join(netlists)))
    return "\n".join(["", source_line(config, stamp, "/values.csv"), ""] + lines + [""]) + "\n"


# ---- datasheet: least, typical and greatest over the corners

def range_of(where):
    match = re.search(r"\brng=(\d+)", where)
    return int(match.group(1)) if match else None


def figure_groups(rows, sampled):
    """Rows that read one bench figure in one range: (figure, rng) -> [row names], in
    file order. Mismatch rows (with samples) apart; the model bench's rows left out."""
    groups = {}
    for name, row in rows.items():
        if row["figure"].startswith("model.") or bool(row.get("samples")) != sampled:
            continue
        ranges = row.get("at", {}).get("rng")
        for rng in ranges if isinstance(ranges, list) else [ranges]:
            groups.setdefault((row["figure"], rng), []).append(name)
    order = list(dict.fromkeys(figure for figure, _ in groups))
    return sorted(groups.items(), key=lambda item: (order.index(item[0][0]), item[0][1]))


def group_limits(rows, names, corners_named=True):
    """Limits of the rows of one figure; a row stated at one corner says so, and then
    the others say that they hold at every corner."""
    single = [len(rows[name].get("corners", [])) == 1 for name in names]
    texts = []
    for name, alone in zip(names, single):
        row = rows[name]
        text = limit_text(row)
        if row.get("statistic"):
            text = "%s %s" % (row["statistic"], text)
        if corners_named and alone:
            text += " at %s" % CORNER_SHORT.get(row["corners"][0], row["corners"][0])
        elif corners_named and any(single):
            text += " at every corner"
        if row.get("stretch"):
            text = "stretch " + text
        if text not in texts:
            texts.append(text)
    return "; ".join(texts)


def group_status(rows, names, found_of):
    binding, stretch = [], []
    for name in names:
        found = found_of(name)
        verdict = all(holds(rows[name], item[0]) for item in found) if found else None
        (stretch if rows[name].get("stretch") else binding).append(verdict)
    if None in binding + stretch:
        return NOT_RUN
    words = []
    if binding:
        words.append("met" if all(binding) else "**missed**")
    if stretch:
        words.append("stretch met" if all(stretch) else "stretch missed")
    return ", ".join(words)


def spread(values, corners):
    """Least, typical and greatest text of (value, where) pairs over CORNERS."""
    typical = [value for value, where in values if corner_of(where) == TYPICAL]
    typ = " to ".join(number(v) for v in sorted({min(typical), max(typical)})) \
        if typical else "–"
    if len({corner_of(where) for _, where in values} & set(corners)) < 2:
        return "–", typ, "–"
    return number(min(v for v, _ in values)), typ, number(max(v for v, _ in values))


def characteristics_table(config):
    rows = rows_of(config)
    corners = corners_of(config)
    values, stamp = values_of(config)
    lines = ["| figure | range | min | typ | max | unit | limit | source | run | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (figure, rng), names in figure_groups(rows, sampled=False):
        def found_of(name):
            return [item for item in values.get(name, []) if range_of(item[1]) == rng]
        merged = {}
        for name in names:
            for value, where, netlist in found_of(name):
                merged[where] = (value, netlist)
        low, typ, high = spread([(value, where) for where, (value, _) in merged.items()],
                                corners)
        sources = sorted({netlist for _, netlist in merged.values()})
        unit = unit_text(rows[names[0]].get("unit", ""))
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s %s | %s |" % (
            FIGURES.get(figure, figure), dict(RANGES)[rng],
            low if merged else NOT_RUN, typ if merged else NOT_RUN, high if merged else NOT_RUN,
            unit, group_limits(rows, names), ", ".join(sources), config,
            figure.split(".")[0], group_status(rows, names, found_of)))
    source = source_line(config, stamp, "/values.csv") + (
        " Min and max are the least and greatest over %s, typ the value at %s; "
        "a dash marks a figure run at %s alone." % (", ".join(corners), TYPICAL, TYPICAL))
    return "\n".join(["", source, ""] + lines + [""]) + "\n"


def mismatch_table(config):
    rows = rows_of(config)
    values, stamp = values_of(config)
    spec = spec_folder(config)
    lines = ["| figure | range | mean | sigma | min | max | unit | limit | source | run | status |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    entries = []
    for (figure, rng), names in figure_groups(rows, sampled=True):
        samples = max(rows[name]["samples"] for name in names)
        corner = rows[names[0]].get("corners", [TYPICAL])[0]
        entries.append((figure, rng, names, samples, corner))
    # a recorded figure goes with the rows of its bench, in the same runs
    for figure, _ in RECORDED_SAMPLES:
        bench = figure.split(".")[0]
        for _, rng, _, samples, corner in [entry for entry in entries
                                           if entry[0].split(".")[0] == bench]:
            if (figure, rng) not in [(entry[0], entry[1]) for entry in entries]:
                entries.append((figure, rng, [], samples, corner))
    samples_seen = set()
    for figure, rng, names, samples, corner in entries:
        bench, name = figure.split(".")
        found = sample_figures(spec, bench, corner, rng, samples, name)
        samples_seen.add((samples, corner))

        def found_of(row_name):
            return [item for item in values.get(row_name, []) if range_of(item[1]) == rng]
        sources = sorted({item[2] for row_name in names for item in found_of(row_name)}) \
            or [netlist_text(config, "schematic")]
        unit = unit_text(rows[names[0]].get("unit", "") if names else
                         dict(RECORDED_SAMPLES)[figure])
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s %s | %s |" % (
            FIGURES.get(figure, figure), dict(RANGES)[rng], number(statistics.mean(found)),
            number(statistics.stdev(found)), number(min(found)), number(max(found)), unit,
            group_limits(rows, names, corners_named=False) if names else "recorded",
            ", ".join(sources), config, bench,
            group_status(rows, names, found_of) if names else "recorded"))
    counts = ", ".join("%d samples at %s" % item for item in sorted(samples_seen))
    source = source_line(config, stamp, "/values.csv and each sample's post.log") + (
        " Mean, sigma (n − 1), min and max are over %s with fixed seeds." % counts)
    return "\n".join(["", source, ""] + lines + [""]) + "\n"


def recorded_table(config):
    corners = list(corners_of(config))
    _, stamp = values_of(config)
    spec = spec_folder(config)
    source = netlist_text(config, "schematic")
    lines = ["| figure | range | min | typ | max | unit | source | run |",
             "|---|---|---|---|---|---|---|---|"]
    for figure, label, unit in RECORDED:
        bench, name = figure.split(".")
        found = bench_figures(spec, bench, corners, [name])
        for rng, range_text in RANGES:
            pairs = [(found[(corner, rng)][name], corner) for corner in corners]
            low, typ, high = spread(pairs, corners)
            lines.append("| %s | %s | %s | %s | %s | %s | %s | %s %s |" % (
                label, range_text, low, typ, high, unit, source, config, bench))
    source_text = source_line(config, stamp, "/BENCH/CORNER_rng_R/post.log") + (
        " These figures are printed by the benches beside their rows and hold no limit.")
    return "\n".join(["", source_text, ""] + lines + [""]) + "\n"


def recorded_log(bench, corner, rng):
    """post.log of one `make recorded` run; RNG None for a bench run in its own range."""
    if rng is None:
        return os.path.join(ROOT, RECORDED_FOLDER, "%s_%s" % (bench, corner), "spec", bench,
                            corner, "post.log")
    return os.path.join(ROOT, RECORDED_FOLDER, "%s_%s_rng%d" % (bench, corner, rng), "spec",
                        bench, "%s_rng_%d.0" % (corner, rng), "post.log")


def recorded_runs_table(config):
    corners = list(corners_of(config))
    folder = os.path.join(ROOT, RECORDED_FOLDER)
    lines = ["| figure | range | min | typ | max | unit | source | run |",
             "|---|---|---|---|---|---|---|---|"]
    if not os.path.isdir(folder):
        note("%s: absent, make recorded was not run; the table reads not run"
             % relative(folder))
        for bench, _, ranged, label, unit in RECORDED_RUNS:
            for _, range_text in (RANGES if ranged else (("", "–"),)):
                lines.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
                    label, range_text, NOT_RUN, NOT_RUN, NOT_RUN, unit, NOT_RUN, bench))
        text = "make recorded has not been run (no build/recorded), so these figures read not run."
        return "\n".join(["", text, ""] + lines + [""]) + "\n"
    source = netlist_text(config, "schematic")
    stamps = set()
    for bench, name, ranged, label, unit in RECORDED_RUNS:
        for rng, range_text in (RANGES if ranged else ((None, "–"),)):
            pairs = []
            for corner in corners:
                path = recorded_log(bench, corner, rng)
                pairs.append((read_figures(path, [name])[name], corner))
                stamps.add(run_stamp(path))
            low, typ, high = spread(pairs, corners)
            lines.append("| %s | %s | %s | %s | %s | %s | %s | signoff sim %s %s |" % (
                label, range_text, low, typ, high, unit, source, config, bench))
    text = ("Generated by tools/results.py from build/recorded/BENCH_CORNER_rngR/spec/BENCH/"
            "*/post.log, the runs of `make recorded` (tools/recorded.py, `signoff sim` at each "
            "corner) of %s. These benches hold no limit, and `signoff run` leaves them out."
            % ", ".join(sorted(stamps)))
    return "\n".join(["", text, ""] + lines + [""]) + "\n"


# the bias range: figures of the bench runs at IBIAS 4, 5 and 6 nA, the 5 nA runs those of
# the locked rows: (bench, figure, label, unit, log); the supply current is the operating
# point that the deck prints into ngspice's log
BIAS_FIGURES = (
    ("bp", "fc_hz", "centre", "Hz", "post.log"),
    ("bp", "q", "Q", "", "post.log"),
    ("loop", "pm_deg", "margin", "deg", "post.log"),
    ("loop", "zx_kohm", "X port at f_nom", "kΩ", "post.log"),
    ("noise", "vn_uvrms", "noise", "µVrms", "post.log"),
    ("thd", "thd_pct", "THD 300 mVpp", "%", "post.log"),
    ("bp", "idd", "supply current", "nA", "run.log"),
)
BIAS_VALUES = (("4e-09", "4"), (None, "5"), ("6e-09", "6"))


def bias_table(config):
    corners = list(corners_of(config))
    _, stamp = values_of(config)
    spec = spec_folder(config)
    header = " | ".join("%s (%s)" % (label, unit) if unit else label
                        for _, _, label, unit, _ in BIAS_FIGURES)
    lines = ["| range | corner | IBIAS (nA) | %s |" % header,
             "|---|---|---|" + "---|" * len(BIAS_FIGURES)]
    for rng, range_text in RANGES:
        for corner in corners:
            for ibias, ibias_text in BIAS_VALUES:
                cells = []
                for bench, name, _, _, log in BIAS_FIGURES:
                    value = read_figures(run_path(spec, bench, corner, rng, log, ibias=ibias),
                                         [name])[name]
                    cells.append(number(value * 1e9 if name == "idd" else value))
                lines.append("| %s | %s | %s | %s |" % (range_text, CORNER_SHORT.get(corner, corner),
                                                       ibias_text, " | ".join(cells)))
    source = source_line(config, stamp, "/BENCH/CORNER_ibias_I_rng_R/post.log") + (
        " The 5 nA figures are those of the locked rows; the 4 and 6 nA runs are those of the "
        "rows *_ibias; the supply current is the band-pass bench's operating point, inputs at "
        "rest, from the same runs' run.log.")
    return "\n".join(["", source, ""] + lines + [""]) + "\n"


def load_table(config):
    """Band-pass centre and Q with 0.1 to 2 pF on VOUT, from make recorded."""
    import recorded  # the run folders' names
    corners = list(corners_of(config))
    folder = os.path.join(ROOT, RECORDED_FOLDER)
    header = " | ".join("%s %s" % (what, CORNER_SHORT.get(corner, corner))
                        for what in ("centre (Hz)", "Q") for corner in corners)
    lines = ["| load on VOUT (pF) | range | %s |" % header,
             "|---|---|" + "---|" * (2 * len(corners))]
    stamps = set()
    for rng, range_text in RANGES:
        for cload in recorded.LOADS:
            found = {}
            for corner in corners:
                name = recorded.folder("bp", corner, rng, cload)
                path = os.path.join(folder, name, "spec", "bp",
                                    "%s_cload_%s_rng_%d.0" % (corner, cload, rng), "post.log")
                found[corner] = read_figures(path, ["fc_hz", "q"])
                stamps.add(run_stamp(path))
            cells = [number(found[corner][what]) for what in ("fc_hz", "q") for corner in corners]
            lines.append("| %s | %s | %s |" % (number(float(cload) * 1e12), range_text,
                                               " | ".join(cells)))
    text = ("Generated by tools/results.py from build/recorded/bp_CORNER_rngR_cloadC/spec/bp/"
            "*/post.log, the runs of `make recorded` (tools/recorded.py, `signoff sim %s bp "
            "--at cload=C` at each corner, IBIAS 5 nA) of %s, on the %s."
            % (config, ", ".join(sorted(stamps)), netlist_text(config, "schematic")))
    return "\n".join(["", text, ""] + lines + [""]) + "\n"


def model_source(config, values, corners):
    """Source of the model bench's block figures: the netlist of its rows."""
    netlists = set()
    for rng, suffix in ((0, "2k"), (1, "20k")):
        name = AGREEMENT_ROWS["fc_err_pct"] % suffix
        found = values.get(name, [])
        if {corner_of(where) for _, where, _ in found} != set(corners):
            raise Missing("build/signoff/%s/spec/values.csv: row %s lacks corners (has %s)"
                          % (config, name, ", ".join(where for _, where, _ in found) or
                             "none"))
        netlists.update(netlist for _, _, netlist in found)
    return ", ".join(sorted(netlists))


def corner_columns(corners):
    header = " | ".join("%s %s" % (text, CORNER_SHORT.get(corner, corner))
                        for _, text in RANGES for corner in corners)
    return header, "---|" * (len(RANGES) * len(corners))


def conveyor_table(config):
    corners = list(corners_of(config))
    values, stamp = values_of(config)
    spec = spec_folder(config)
    figures = model_figures(spec, corners, [name for name, _, _, _ in CONVEYOR])
    source = model_source(config, values, corners) if figures else NOT_RUN
    header, rule = corner_columns(corners)
    lines = ["| figure | unit | %s | source | run | 0.3 V bulk-driven CCII |" % header,
             "|---|---|%s---|---|---|" % rule]
    supply = corners_of(config)
    lines.append("| supply | V | %s | | | %s |" % (
        " | ".join(number(supply[corner]) for _ in RANGES for corner in corners),
        REFERENCE_SUPPLY_V))
    for name, label, unit, scale in CONVEYOR:
        # transfer ratios within a few 0.1 % of unity need four decimals
        text_of = (lambda value: "%.4f" % value) if name in ("alpha0", "beta0") else number
        cells = [text_of(figures[(corner, rng)][name] * scale) if figures else NOT_RUN
                 for rng, _ in RANGES for corner in corners]
        lines.append("| %s | %s | %s | %s | %s model | %s |" % (
            label, unit, " | ".join(cells), source, config, REFERENCE[name]))
    if figures is None:
        note("%s: absent, the model bench was not run; the conveyor table reads not run"
             % relative(os.path.join(spec, "model")))
        text = ("The model bench has not been run (no build/signoff/%s/spec/model), so its "
                "figures read not run." % config)
    else:
        text = source_line(config, stamp, "/model/CORNER_rng_R/command.log") + (
            " The model bench fits these figures to AC and DC simulations of the conveyor core "
            "with lub_bias at each corner and range, on the %s." % source)
    return "\n".join(["", text, ""] + lines + [""]) + "\n"


def agreement_table(config):
    rows = rows_of(config)
    corners = list(corners_of(config))
    values, stamp = values_of(config)
    spec = spec_folder(config)
    figures = model_figures(spec, corners, [name for name, _, _ in AGREEMENT])
    source = "model against %s" % model_source(config, values, corners) if figures \
        else NOT_RUN
    header, rule = corner_columns(corners)
    lines = ["| figure | unit | %s | limit | source | run | status |" % header,
             "|---|---|%s---|---|---|---|" % rule]
    for name, label, unit in AGREEMENT:
        cells = [number(figures[(corner, rng)][name]) if figures else NOT_RUN
                 for rng, _ in RANGES for corner in corners]
        limit, verdict = "recorded", "recorded"
        if name in AGREEMENT_ROWS:
            names = [AGREEMENT_ROWS[name] % suffix for suffix in ("2k", "20k")]
            limit = group_limits(rows, names[:1])
            verdict = group_status(rows, names, lambda row: values.get(row, []))
        lines.append("| %s | %s | %s | %s | %s | %s model | %s |" % (
            label, unit, " | ".join(cells), limit, source, config, verdict))
    if figures is None:
        note("%s: absent, the model bench was not run; the model agreement table reads "
             "not run" % relative(os.path.join(spec, "model")))
        text = ("The model bench has not been run (no build/signoff/%s/spec/model), so its "
                "figures read not run." % config)
    else:
        text = source_line(config, stamp, "/model/CORNER_rng_R/command.log") + (
            " The model, fitted at each corner, is run beside the filter's transistors "
            "(the %s) in the band-pass, low-pass and supply benches." %
            model_source(config, values, corners))
    return "\n".join(["", text, ""] + lines + [""]) + "\n"


def merit_table(config):
    corners = corners_of(config)
    values, stamp = values_of(config)
    folder = sweeps_folder()
    amplitudes = dynamic_range(folder, corners)

    def figure(row, corner):
        found = [value for value, where, _ in values.get(row, []) if corner_of(where) == corner]
        if len(found) != 1:
            raise Missing("build/signoff/%s/spec/values.csv: row %s has %d values at %s"
                          % (config, row, len(found), corner))
        return found[0]
    lines = ["| range | corner | P (nW) | f0 (Hz) | noise (µVrms) | amplitude at 1 % THD "
             "(mVpp) | DR (dB) | P/(2 f0 DR) (fJ) |",
             "|---|---|---|---|---|---|---|---|"]
    for rng, range_text in RANGES:
        suffix = ("2k", "20k")[rng]
        for corner, vdd in corners.items():
            idd = figure("idd_%s_corners" % suffix, corner)
            f0 = figure("bp_fc_%s" % suffix, corner)
            noise = figure("noise_%s" % suffix, corner)
            vpp = amplitudes[(corner, rng)] if amplitudes is not None else None
            power, ratio, merit = figure_of_merit(vdd, idd, f0, noise, vpp or SWEEP_TOP_MVPP)
            if amplitudes is None:
                amplitude, dr, fom = NOT_RUN, NOT_RUN, NOT_RUN
            elif vpp is None:
                amplitude = "above %g" % SWEEP_TOP_MVPP
                dr, fom = "> %.1f" % (20 * math.log10(ratio)), "< %s" % number(merit * 1e15)
            else:
                amplitude = number(vpp)
                dr, fom = "%.1f" % (20 * math.log10(ratio)), number(merit * 1e15)
            lines.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
                range_text, CORNER_SHORT.get(corner, corner), number(power * 1e9), number(f0),
                number(noise), amplitude, dr, fom))
    text = source_line(config, stamp, "/values.csv") + (
        " P is VDD times the idd bench's current, f0 the bp bench's centre and the noise "
        "the noise bench's .noise estimate, all on the %s." % netlist_text(config, "schematic"))
    if amplitudes is None:
        note("%s: absent, make sweeps was not run; the amplitude, DR and figure of merit "
             "read not run" % relative(folder))
        text += " make sweeps has not been run (no %s), so the amplitude at 1 %% THD and " \
            "what depends on it read not run." % SWEEPS
    else:
        text += (" The amplitude at 1 %% THD comes from %s/dynamic_range.csv, `make sweeps` "
                 "of %s on the %s; where 1 %% is not reached within %g mVpp, DR and the "
                 "figure of merit are bounds taken at %g mVpp." % (
                     SWEEPS, run_stamp(os.path.join(folder, "dynamic_range.csv")),
                     SWEEP_SOURCE, SWEEP_TOP_MVPP, SWEEP_TOP_MVPP))
    return "\n".join(["", text, ""] + lines + [""]) + "\n"


TABLES = {
    "lubfilter": lambda: paired_table("lubfilter"),
    "crossings": lambda: paired_table("crossings"),
    "lub_ccii": lambda: paired_table("lub_ccii"),
    "characteristics": lambda: characteristics_table("lubfilter"),
    "mismatch": lambda: mismatch_table("lubfilter"),
    "recorded": lambda: recorded_table("lubfilter"),
    "recorded_runs": lambda: recorded_runs_table("lubfilter"),
    "conveyor": lambda: conveyor_table("lubfilter"),
    "model": lambda: agreement_table("lubfilter"),
    "merit": lambda: merit_table("lubfilter"),
    "idd": lambda: corner_table("lubfilter", ["idd_2k_corners", "idd_20k_corners"]),
    "q": lambda: corner_table("lubfilter", ["q_2k", "q_20k"]),
    "bias": lambda: bias_table("lubfilter"),
    "load": lambda: load_table("lubfilter"),
}


def main(arguments):
    check = arguments == ["--check"]
    if arguments and not check:
        print("usage: results.py [--check]", file=sys.stderr)
        return 2
    made = {}
    stale = []
    for target in TARGETS:
        path = os.path.join(ROOT, target)
        with open(path) as handle:
            text = handle.read()

        def replace(match):
            name = match.group(2)
            if name not in TABLES:
                raise Missing("%s: unknown table results:%s" % (target, name))
            if name not in made:
                made[name] = TABLES[name]()
            return match.group(1) + made[name] + match.group(4)

        try:
            new = MARKER.sub(replace, text)
        except Missing as error:
            note(str(error))
            return 1
        if new != text:
            stale.append(target)
            if not check:
                with open(path, "w") as handle:
                    handle.write(new)
    if check and stale:
        print("results.py: out of date: %s" % " ".join(stale))
        return 1
    print("results.py: %s %s" % ("checked" if check else "wrote", " ".join(TARGETS)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
