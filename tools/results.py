# ======================================================================
# results.py
# Results tables of README and datasheet from signoff's values
# ======================================================================
"""python3 tools/results.py [--check]

Reads spec/values.csv of the last `signoff run` of each configuration under
build/signoff/ and rewrites the tables between the 'results:NAME' markers of README.md
and doc/datasheet.md. With --check it only reports whether the files are up to date.
"""

import csv
import datetime
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGETS = ("README.md", os.path.join("doc", "datasheet.md"))
CONFIGS = ("lubfilter", "crossings", "lub_ccii")
MARKER = re.compile(r"(<!-- results:(\w+) begin -->\n)(.*?)(<!-- results:\2 end -->)", re.S)
RANGE_SUFFIX = re.compile(r"_(2k|20k)(?=_|$)")
CORNER_SHORT = {"tt_27C_0v60": "tt", "ss_0C_0v54": "ss", "ff_70C_0v66": "ff"}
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
    "startup_R": "start-up from 0 V",
    "startup_mc_R": "start-up, each of 30 samples at tt",
    "psr_mc_R": "supply rejection, each of 30 samples at tt",
    "model_fc_R": "model against transistors, centre frequency",
    "late_vcm_R": "VOUT - VLP with VCM 5 ms late and 15 mV offset",
    "q_R": "Q from the -3 dB bandwidth",
    "follower_vds_R": "follower's least drain-source voltage over 300 mVpp",
}


class Missing(Exception):
    pass


def load_toml(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def rows_of(config):
    """Rows of signoff/CONFIG.toml and its include, in file order: name -> row."""
    top = load_toml("signoff/%s.toml" % config)
    parts = ([load_toml(top["include"])] if "include" in top else []) + [top]
    rows = {}
    for part in parts:
        for row in part.get("spec", []):
            rows[row["name"]] = row
    return rows


def drawn_cells(config):
    """Cells that CONFIG lists with a layout: signoff simulates their extraction."""
    top = load_toml("signoff/%s.toml" % config)
    return [cell["name"] for cell in top.get("cell", []) if cell.get("layout")]


def netlist_text(config, netlist):
    """What a row was simulated on. signoff writes 'schematic' when any block of the
    deck is schematic; the cells listed with a layout were still extracted."""
    drawn = drawn_cells(config)
    if netlist == "layout":
        return "extracted"
    if netlist == "schematic" and drawn:
        return "%s extracted, other blocks schematic" % ", ".join(drawn)
    return netlist


def values_of(config):
    path = os.path.join(ROOT, "build", "signoff", config, "spec", "values.csv")
    if not os.path.isfile(path):
        raise Missing("%s: missing; run `signoff run signoff/%s.toml` first"
                      % (os.path.relpath(path, ROOT), config))
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except ValueError:
                continue
            values.setdefault(record["row"], []).append(
                (number, record["where"], netlist_text(config, record["netlist"])))
    stamp = datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
    return values, stamp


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


def where_text(where):
    words = where.split()
    text = CORNER_SHORT.get(words[0], words[0])
    if "sample" in words:
        text += " sample %s" % words[words.index("sample") + 1]
    return text


def worst(row, found):
    """Worst value of a row: the one with the least margin, with where and netlist."""
    return min(found, key=lambda item: shortfall(row, item[0]))


def cell(row, found):
    if not found:
        return "not run", None, None
    value, where, netlist = worst(row, found)
    text = "%s %s" % (number(value), where_text(where))
    if len(found) > 1:
        low = min(item[0] for item in found)
        high = max(item[0] for item in found)
        text += " (%s to %s)" % (number(low), number(high))
    return text, all(holds(row, item[0]) for item in found), netlist


def status(row, verdicts):
    if any(verdict is None for verdict in verdicts):
        return "not run"
    met = all(verdicts)
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "**missed**"


def paired_table(config):
    rows = rows_of(config)
    values, stamp = values_of(config)
    lines = ["| row | limit | unit | 2 kHz range | 20 kHz range | netlist | status |",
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
    source = ("Generated by tools/results.py from build/signoff/%s/spec/values.csv, the run "
              "`signoff run signoff/%s.toml` of %s. Each cell gives the worst value with its "
              "corner, then the least and greatest over the corners and samples."
              % (config, config, stamp))
    return "\n".join(["", source, ""] + lines + [""]) + "\n"


def corner_table(config, names):
    rows = rows_of(config)
    values, stamp = values_of(config)
    corners = []
    for name in names:
        for _, where, _ in values.get(name, []):
            corner = where.split()[0]
            if corner not in corners:
                corners.append(corner)
    lines = ["| row | unit | %s | netlist |" % " | ".join(corners),
             "|---|---|%s---|" % ("---|" * len(corners))]
    for name in names:
        found = {where.split()[0]: (value, netlist)
                 for value, where, netlist in values.get(name, [])}
        netlists = sorted({netlist for _, netlist in found.values()})
        lines.append("| %s | %s | %s | %s |" % (
            LABELS.get(RANGE_SUFFIX.sub("_R", name, count=1), name) +
            (", 2 kHz range" if "_2k" in name else ", 20 kHz range"), rows[name].get("unit", ""),
            " | ".join(number(found[c][0]) if c in found else "" for c in corners),
            ", ".join(netlists)))
    source = ("Generated by tools/results.py from build/signoff/%s/spec/values.csv, the run "
              "`signoff run signoff/%s.toml` of %s." % (config, config, stamp))
    return "\n".join(["", source, ""] + lines + [""]) + "\n"


TABLES = {
    "lubfilter": lambda: paired_table("lubfilter"),
    "crossings": lambda: paired_table("crossings"),
    "lub_ccii": lambda: paired_table("lub_ccii"),
    "idd": lambda: corner_table("lubfilter", ["idd_2k_corners", "idd_20k_corners"]),
    "q": lambda: corner_table("lubfilter", ["q_2k", "q_20k"]),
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
            print("results.py: %s" % error, file=sys.stderr)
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
