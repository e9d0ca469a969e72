"""Layout checker time."""
from __future__ import annotations

import resource
import time
from pathlib import Path

from cielo_match.check.layout import check
from cielo_match.primitives import DiffPair, MirrorArray, Unit
from cielo_match.stage import Stage

OUT = "build/bench"
CELLS = Path("build/cells")
# Aim for fdota's checker run within 10 s. Nothing gates on it.


def one(gds: Path, record: Path) -> tuple[float, int]:
    """Time of one checker run and the lines it printed."""
    t0 = time.perf_counter()
    lines = check(gds, record)
    return time.perf_counter() - t0, len(lines)


def main() -> None:
    print(f"bench: layout checker on the sample cells in {CELLS} and larger groups in {OUT}",
          flush=True)
    # larger groups, drawn first
    cases = [(p, p.with_suffix("").with_suffix(".place.json"))
             for p in sorted(CELLS.glob("*.gds"))]
    for name, make in (("bench_check_pair_u64",
                        lambda: DiffPair("nfet_01v8", 2.0, 1.0, 64, name="bench_check_pair_u64")),
                       ("bench_check_mirror_u128",
                        lambda: MirrorArray((16,) * 8, Unit("nfet_01v8", 2.0, 1.0),
                                            name="bench_check_mirror_u128")),
                       # a routed stage of 836 fingers, its two pairs on the mirror line
                       ("bench_check_stage_u72",
                        lambda: Stage("bench_check_stage_u72", 2.0, 1.0, 72))):
        paths = make().write(OUT)
        cases.append((Path(paths["gds"]), Path(paths["record"])))
    print(f"{'cell':<26} {'lines':>6} {'time_s':>8} {'rss_peak_mib':>13}", flush=True)
    # one row a cell
    for gds, record in cases:
        dt, n = one(gds, record)
        rss = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
        print(f"{gds.stem:<26} {n:>6} {dt:>8.3f} {rss:>13.1f}", flush=True)
    print(f"bench: {len(cases)} cells checked", flush=True)


if __name__ == "__main__":
    main()
