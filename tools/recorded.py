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
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeps  # noqa: E402

ROOT = sweeps.ROOT
OUT = os.path.join(ROOT, "build", "recorded")
RUNS = (("hp", (0, 1)), ("psrdiv", (0, 1)), ("rangestep", (None,)))
WORKERS = 4


def run(bench, corner, rng):
    """One bench at one corner, in range RNG or, for None, the deck's own; a failure's text."""
    name = "%s_%s" % (bench, corner) + ("" if rng is None else "_rng%d" % rng)
    try:
        sweeps.signoff_sim(bench, corner, rng, os.path.join(OUT, name))
    except sweeps.SweepError as error:
        return str(error)
    return None


def main():
    jobs = [(bench, corner, rng) for bench, ranges in RUNS for corner in sweeps.corners()
            for rng in ranges]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        failures = [failure for failure in pool.map(lambda job: run(*job), jobs) if failure]
    for failure in failures:
        print("recorded.py: %s" % failure, file=sys.stderr)
    print("recorded.py: %d runs, %d failed, in build/recorded/" % (len(jobs), len(failures)))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
