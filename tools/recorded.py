# ======================================================================
# recorded.py
# Benches with no row, run at every corner
# ======================================================================
"""python3 tools/recorded.py   (make recorded)

`signoff run` leaves out the benches that no row reads. This runs them with `signoff sim`
on the extracted core at each corner of signoff/lubfilter.limits.toml: hp and psrdiv in
both ranges, rangestep (which steps RANGE both ways in one run) once, and the band-pass
bench with 0.1, 0.5, 1 and 2 pF on VOUT in both ranges (the load an integrator may put on
the unbuffered output; the rows assume 100 fF). Each run goes to
build/recorded/BENCH_CORNER_rngR/, the loaded ones to BENCH_CORNER_rngR_cloadC/. Exits 1
when a run prints no figures.
"""

import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweeps  # noqa: E402

ROOT = sweeps.ROOT
OUT = os.path.join(ROOT, "build", "recorded")
# (bench, ranges, loads on VOUT in F or None for the deck's own)
LOADS = ("1e-13", "5e-13", "1e-12", "2e-12")
RUNS = (("hp", (0, 1), (None,)), ("psrdiv", (0, 1), (None,)), ("rangestep", (None,), (None,)),
        ("bp", (0, 1), LOADS))
WORKERS = 4


def folder(bench, corner, rng, cload=None):
    """The run folder's name under build/recorded/."""
    return ("%s_%s" % (bench, corner) + ("" if rng is None else "_rng%d" % rng)
            + ("" if cload is None else "_cload%s" % cload))


def run(bench, corner, rng, cload):
    """One bench at one corner, in range RNG or, for None, the deck's own, with CLOAD on VOUT
    or the deck's own load; a failure's text."""
    at = None if cload is None else {"cload": cload}
    try:
        sweeps.signoff_sim(bench, corner, rng, os.path.join(OUT, folder(bench, corner, rng, cload)),
                           at)
    except sweeps.SweepError as error:
        return str(error)
    return None


def main():
    jobs = [(bench, corner, rng, cload) for bench, ranges, loads in RUNS
            for corner in sweeps.corners() for rng in ranges for cload in loads]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        failures = [failure for failure in pool.map(lambda job: run(*job), jobs) if failure]
    for failure in failures:
        print("recorded.py: %s" % failure, file=sys.stderr)
    print("recorded.py: %d runs, %d failed, in build/recorded/" % (len(jobs), len(failures)))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
