# ======================================================================
# recorded.py
# Benches with no row, run at every corner
# ======================================================================
"""python3 tools/recorded.py   (make recorded)

`signoff run` leaves out the benches that no row reads. This runs them with `signoff sim`
on the extracted core at each corner of signoff/lubfilter.limits.toml: hp and psrdiv in
both ranges, rangestep (which steps RANGE both ways in one run) once. Each run goes to
build/recorded/BENCH_CORNER_rngR/. Exits 1 when a run prints no figures.
"""

import concurrent.futures
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/lubfilter.toml"
LIMITS = os.path.join(ROOT, "signoff", "lubfilter.limits.toml")
OUT = os.path.join(ROOT, "build", "recorded")
RUNS = (("hp", (0, 1)), ("psrdiv", (0, 1)), ("rangestep", (None,)))
WORKERS = 4


def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run(bench, corner, rng):
    """One bench at one corner, in range RNG or, for None, the deck's own."""
    if rng is None:
        out = os.path.join(OUT, "%s_%s" % (bench, corner))
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out]
        prefix = "%s %s" % (bench, corner)
    else:
        out = os.path.join(OUT, "%s_%s_rng%d" % (bench, corner, rng))
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at",
                   "rng=%d" % rng, "--out", out]
        prefix = "%s %s rng=%d" % (bench, corner, rng)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    if not any(line.startswith(prefix) for line in result.stdout.splitlines()):
        return "%s: no figures (exit %d)\n%s%s" % (" ".join(command), result.returncode,
                                                  result.stdout, result.stderr)
    return None


def main():
    jobs = [(bench, corner, rng) for bench, ranges in RUNS for corner in corners()
            for rng in ranges]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        failures = [failure for failure in pool.map(lambda job: run(*job), jobs) if failure]
    for failure in failures:
        print("recorded.py: %s" % failure, file=sys.stderr)
    print("recorded.py: %d runs, %d failed, in build/recorded/" % (len(jobs), len(failures)))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
