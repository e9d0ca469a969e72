"""Benchmark (`make bench`): time and peak memory of drawing and writing a cc2d pair.

For 4, 16, 64 and 256 units a device (nfet_01v8, w = 2 um, l = 1 um) it draws the pair and
writes GDS, record and subcircuit into build/bench/.  Wall time from time.perf_counter and
peak Python heap from tracemalloc (klayout's own C++ heap is not in that figure; the process's
peak resident size from getrusage is printed beside it).  Budget, architecture §17: all sample
cells in <= 30 s; 256 units in <= 2 s is the aim.  A benchmark, not a test: it gates nothing.
"""
from __future__ import annotations

import resource
import time
import tracemalloc

from cielo_match.primitives import DiffPair

OUT = "build/bench"


def one(units: int) -> tuple[float, float, int]:
    tracemalloc.start()
    t0 = time.perf_counter()
    blk = DiffPair("nfet_01v8", 2.0, 1.0, units, name=f"bench_pair_u{units}")
    blk.write(OUT)
    dt = time.perf_counter() - t0
    _, peak = tracemalloc.get_traced_memory()
    tracemalloc.stop()
    return dt, peak / 2**20, len(blk.record["fingers"])


def main() -> None:
    print("cc2d pair, nfet_01v8 w=2 l=1: draw + write GDS, record, subcircuit")
    print(f"{'units':>6} {'fingers':>8} {'time_s':>8} {'py_peak_mib':>12} {'rss_peak_mib':>13}")
    for units in (4, 16, 64, 256):
        dt, peak, nf = one(units)
        rss = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
        print(f"{units:>6} {nf:>8} {dt:>8.3f} {peak:>12.1f} {rss:>13.1f}")


if __name__ == "__main__":
    main()
