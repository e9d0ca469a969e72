"""Drawing time and memory."""
from __future__ import annotations

import resource
import time
import tracemalloc

from cielo_match.primitives import DiffPair, MirrorArray, Unit

OUT = "build/bench"
# Aim for every sample cell within 30 s and a pair of 256 units within 2 s. Nothing gates on it.


def one(make) -> tuple[float, float, int]:
    """Time of one run, peak heap of a second."""
    # time an untraced run, since tracemalloc slows Python down
    t0 = time.perf_counter()
    blk = make()
    blk.write(OUT)
    dt = time.perf_counter() - t0
    # trace a second run. klayout's C++ heap is not in this figure, so the row adds peak RSS.
    tracemalloc.start()
    make().write(OUT)
    _, peak = tracemalloc.get_traced_memory()
    tracemalloc.stop()
    return dt, peak / 2**20, len(blk.record["fingers"])


def table(title: str, cases) -> int:
    print(title, flush=True)
    print(f"{'units':>6} {'fingers':>8} {'time_s':>8} {'py_peak_mib':>12} {'rss_peak_mib':>13}",
          flush=True)
    # one row a cell, printed as it is drawn
    for units, make in cases:
        dt, peak, nf = one(make)
        rss = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
        print(f"{units:>6} {nf:>8} {dt:>8.3f} {peak:>12.1f} {rss:>13.1f}", flush=True)
    return len(cases)


def main() -> None:
    print(f"bench: drawing into {OUT}, GDS, record and subcircuit of each cell", flush=True)
    # cc2d pair, units a device
    n = table("cc2d pair, nfet_01v8 w=2 l=1, units a device: draw + write GDS, record, subcircuit",
              [(u, lambda u=u: DiffPair("nfet_01v8", 2.0, 1.0, u, name=f"bench_pair_u{u}"))
               for u in (4, 16, 64, 256)])
    # mirror array, ratios 2:2:4, 8:8:16 and eight devices of 16
    unit = Unit("nfet_01v8", 2.0, 1.0)
    n += table("mirror array, nfet_01v8 w=2 l=1, units in all",
               [(sum(r), lambda r=r: MirrorArray(r, unit, name=f"bench_mirror_u{sum(r)}"))
                for r in ((2, 2, 4), (8, 8, 16), (16,) * 8)])
    print(f"bench: {n} cells drawn", flush=True)


if __name__ == "__main__":
    main()
