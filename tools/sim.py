# ======================================================================
# sim.py
# Transistor benches of one range at one corner (make sim)
# ======================================================================
"""python3 tools/sim.py RANGE CORNER

Runs every bench of signoff/lubfilter.toml through `signoff sim` at CORNER with RANGE
(slow: rng = 0, fast: rng = 1) and prints the figures with signoff's verdict on the rows
that hold at that range and corner. Given --at, signoff sim judges every row that reads a
bench, the other range's rows and the rows stated at another corner among them, so the
lines of those rows are left out; the verdicts themselves are signoff's, never recomputed
here. As with signoff's SIGNOFF OPEN, a missed row that signoff/pending lists is reported
as open and does not fail the run. Exits 1 when a bench fails or a kept row that is not
on the pending list is missed.
"""

import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/lubfilter.toml"
RANGES = {"slow": 0, "fast": 1}
# benches that step RANGE themselves
STEPPED = ("rangestep",)
ROW = re.compile(r"^row (\S+), (met|missed)\b")


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def configuration():
    """Benches and rows (name -> (bench, ranges, corners, stretch)) of CONFIG."""
    top = load(CONFIG)
    parts = [top] + [load(top["include"])] if "include" in top else [top]
    benches, rows = [], {}
    for part in parts:
        benches += [bench["name"] for bench in part.get("bench", [])]
        for row in part.get("spec", []):
            ranges = row.get("at", {}).get("rng")
            if ranges is not None and not isinstance(ranges, list):
                ranges = [ranges]
            rows[row["name"]] = (row["figure"].split(".")[0], ranges,
                                 row.get("corners"), bool(row.get("stretch", False)))
    return benches, rows


def pending_rows():
    """Rows of CONFIG that signoff/pending lists as open (lubfilter:spec:ROW)."""
    rows = set()
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].startswith("lubfilter:spec:"):
                rows.add(words[0].split(":", 2)[2])
    return rows


def kept(row, rows, rng, corner):
    _, ranges, corners, _ = rows[row]
    return (ranges is None or rng in ranges) and (corners is None or corner in corners)


def run_bench(bench, corner, rng, rows, open_rows):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if bench not in STEPPED:
        command += ["--at", "rng=%d" % rng]
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    failed = False
    figures = False
    for line in process.stdout.splitlines():
        match = ROW.match(line)
        if match:
            name, verdict = match.groups()
            if name not in rows:
                print("sim: row %s is not in %s" % (name, CONFIG))
                failed = True
            elif kept(name, rows, rng, corner):
                print(line)
                if verdict == "missed" and name in open_rows:
                    print("sim: row %s is open on signoff/pending" % name)
                else:
                    failed |= verdict == "missed" and not rows[name][3]
            continue
        if line.startswith(bench + " " + corner) and "=" in line:
            figures = True
        print(line)
    if process.stderr:
        sys.stdout.write(process.stderr)
    if not figures:
        print("sim: %s printed no figures at %s" % (bench, corner))
        failed = True
    # signoff sim exits 1 on a missed row; any other status is a failed run
    if process.returncode not in (0, 1):
        print("sim: signoff sim %s exited %d" % (bench, process.returncode))
        failed = True
    return failed


def main(arguments):
    benches, rows = configuration()
    if len(arguments) != 2 or arguments[0] not in RANGES:
        print("usage: sim.py slow|fast CORNER", file=sys.stderr)
        return 2
    corners = [corner["name"] for corner in load(load(CONFIG)["include"])["corner"]]
    if arguments[1] not in corners:
        print("sim: CORNER must be one of: %s" % " ".join(corners), file=sys.stderr)
        return 2
    rng, corner = RANGES[arguments[0]], arguments[1]
    open_rows = pending_rows()
    failed = [bench for bench in benches if run_bench(bench, corner, rng, rows, open_rows)]
    if failed:
        print("sim: failed or missed at %s, %s range: %s" % (corner, arguments[0],
                                                            " ".join(failed)))
        return 1
    print("sim: every bench ran, and every row of the %s range held at %s or is open on "
          "signoff/pending" % (arguments[0], corner))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
