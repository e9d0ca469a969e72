"""Benchmark (`make bench`): time and peak memory of drawing and writing primitives.

A cc2d pair of 4, 16, 64 and 256 units a device, and a mirror array of 8, 32 and 128 units in
all (ratios 2:2:4, 8:8:16 and eight devices of 16), nfet_01v8, w = 2 um, l = 1 um; each is
drawn and its GDS, record and subcircuit written into build/bench/.  Wall time from time.perf_counter and
peak Python heap from tracemalloc in a second run (klayout's own C++ heap is not in that figure; the process's
peak resident size from getrusage is printed beside it).  Budget, architecture §17: all sample
cells in <= 30 s; 256 units in <= 2 s is the aim.  A benchmark, not a test: it gates nothing.
"""
from __future__ import annotations

import resource
import time
import tracemalloc

from cielo_match.primitives import DiffPair, MirrorArray, Unit

OUT = "build/bench"


def one(make) -> tuple[float, float, int]:
    """Time of one untraced run, then peak heap of a second run under tracemalloc (which
    slows Python down, so the two are taken apart)."""
    t0 = time.perf_counter()
    blk = make()
    blk.write(OUT)
    dt = time.perf_counter() - t0
    tracemalloc.start()
    make().write(OUT)
    _, peak = tracemalloc.get_traced_memory()
    tracemalloc.stop()
    return dt, peak / 2**20, len(blk.record["fingers"])


def table(title: str, cases) -> None:
    print(title)
    print(f"{'units':>6} {'fingers':>8} {'time_s':>8} {'py_peak_mib':>12} {'rss_peak_mib':>13}")
    for units, make in cases:
        dt, peak, nf = one(make)
        rss = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
        print(f"{units:>6} {nf:>8} {dt:>8.3f} {peak:>12.1f} {rss:>13.1f}")


def main() -> None:
    table("cc2d pair, nfet_01v8 w=2 l=1, units a device: draw + write GDS, record, subcircuit",
          [(u, lambda u=u: DiffPair("nfet_01v8", 2.0, 1.0, u, name=f"bench_pair_u{u}"))
           for u in (4, 16, 64, 256)])
    unit = Unit("nfet_01v8", 2.0, 1.0)
    table("mirror array, nfet_01v8 w=2 l=1, units in all",
          [(sum(r), lambda r=r: MirrorArray(r, unit, name=f"bench_mirror_u{sum(r)}"))
           for r in ((2, 2, 4), (8, 8, 16), (16,) * 8)])


if __name__ == "__main__":
    main()
