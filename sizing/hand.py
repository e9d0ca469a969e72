"""fdota hand sizing."""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cielo_match.tech import (MIM_CA_FF_UM2, MIM_CP_FF_UM, RES_SHEET_CORNER_OHM, RES_SHEET_OHM,
                              res_high_po_ohm, res_high_po_parts, rule)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "fdota.limits.toml"
SIZES = ROOT / "sizing" / "fdota_sizes.json"
CONDITIONS = ROOT / "benches" / "conditions.spice"

# method rules, Rules of thumb, GBW to layout matching §2.3, §2.4 and §3.2
VOV_MIN, VOV_MAX = 0.150, 0.250
VDS_PER_VOV = 3.0
POLE_PER_GBW = 5.0
AREA_MARGIN = 1.5
# design targets beyond the method
CC_PER_CTR = 9.0            # at cap low, for a lag of 6.3 deg
P3_PER_GBW = 7.0
PHASE_BUDGET_DEG = 25.0
GBW_MARGIN = 1.2            # over the gbw row at the slowest corner
SIGMA_BUDGET_MV = 1.0       # offset sigma against the 1.5 mV row
FOLD_PER_TAIL = 1.25
RANGE_MIN = 1.2             # bottom sink with the CMFB pair steered, over the folding current
SAT_MARGIN_V = 0.05
SENSE_PER_ROUT = 20.0
REF_DIVIDER_LOW_OHM = 2.0e6
REF_DIVIDER_OHM = 4.7e6
SENSE_CAP_PER_GATE = 4.0
SENSE_CAP_MIN_F = 0.2e-12
# divider ratios as top and bottom segments, the largest ratio first
DIVIDER_RATIOS = ((1, 2), (2, 3), (1, 1))
# Add this much to the pair's lag for the distributed channel, which the quasi-static
# models miss. An 8-segment ladder added 6 to 23 % to it at L = 7.75 um.
PAIR_L_MAX = 2.0
CHANNEL_ALLOWANCE = {0.5: 0.03, 1.0: 0.05, 2.0: 0.10, 4.0: 0.23}
PASSES = 40
SETTLE = 1e-4
# bench conditions
VDD = 1.8
VCM = 0.9
RVCM_OHM = 10e3
IBIAS_A = 10e-6
CL_F = 1e-12
VICM = (1.2, 1.3, 1.5)
VICM_PLAN = 1.3
# bias branches beside IBIAS: PMOS reference and the two cascode generators
BIAS_BRANCHES = 3
# second-stage floor for the slew row (20 V/us into CL plus the Miller cap)
SLEW_V_PER_S = 20e6
# Hold the differential slew, I_tail / Cc with the pair fully steered, 10 % over the slew row at
# cap high, since the step bench read 0.93 of that figure at ss_hot.
SLEW_MARGIN = 1.1
# CMFB amplifier: tail current, share of it in the sensed side, finger limits
CMFB_TAIL_A = 30e-6
CMFB_SENSED_SHARE = 0.25    # a 1:3 pair
FINGER_MAX_UM = 4.0
W_MIN_UM = 0.42
MIM_SIDE_UM = 5.0
RZ_W_UM = 1.41
SENSE_W_UM = 0.35
SENSE_BODY_UM = 100.0
# POLYRES length over the body: the two heads' overlap (res.head.polyres)
POLYRES_EXT_UM = 2 * rule("res.head.polyres") / 1000
PHI2 = 0.8                  # 2 phi_F for the body effect's square root, V
# planned Vov and length of each device kind other than the pair and the second stage
FOLD_VOV = 0.16
# The sinks and the tail sit at the window's low end, since their 3 Vov at 85 C must fit
# under the first-stage output and the input pair's source.
SINK_VOV = 0.15
# least length of the folding sources and sinks, and their shares of the sigma budget
MIRROR_L_MIN = 1.0
SHARE_BUDGET_MV = {"fold": 0.45, "sink": 0.55}
TAIL_VOV = 0.15
CASC_VOV, CASC_L = 0.15, 0.5
AMP_L = 0.5
# PMOS mirrors share the folding sources' density and length, so one reference serves them
LOAD_VOV = FOLD_VOV
CMFB_VOV, CMFB_L = 0.20, 1.0
# Drive about 0.4 of each bottom source from the CMFB, so that its diode sees that share of
# the sinks' gate area, and the rest mirror IBIAS. The fixed part is rounded down to whole half
# units, which leaves 0.43 to the CMFB.
SINK_CM_SHARE = 0.4
# the bias mirrors' unit current, so every mirrored current is a whole count of fingers
UNIT_A = 2.5e-6
# Draw each ratioed device from its reference's finger, since a mirror of unequal finger widths
# errs by a few percent (narrow-width effect).
FAMILIES = {"bias_p": ("fold", "load", "cmfb_tail", "bias_cn_src"),
            "bias_n": ("tail", "sink", "bias_pref", "bias_cp_src"),
            "cmfb_diode": ("sink_cm", "cmfb_load"),
            "cmfb_in": ("cmfb_ref",)}


class SizingError(ValueError):
    """A sizing input or a step that cannot be met or settled, with what and why."""


# ---- specification ----

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: int
    res: str
    cap: str
    vdd: float = VDD

    @property
    def key(self) -> str:
        return f"{self.process}_{self.temp}"

    @property
    def mim(self) -> float:
        return MIM_CA_FF_UM2[self.cap] / MIM_CA_FF_UM2["typical"]


def read_spec(path: Path = LIMITS, rows_needed: bool = True) -> tuple[list[Corner], dict]:
    """Corners and rows of the specification; rows_needed asks for the sizing's rows."""
    import tomllib
    try:
        data = tomllib.loads(path.read_text())
    except OSError as e:
        raise SizingError(f"{path}: cannot read the specification ({e.strerror})") from None
    except tomllib.TOMLDecodeError as e:
        raise SizingError(f"{path}: not TOML ({e})") from None
    corners = []
    for i, c in enumerate(data.get("corner", [])):
        for key, kind in (("name", str), ("process", str), ("temp", (int, float)),
                          ("vdd", (int, float))):
            if not isinstance(c.get(key), kind) or isinstance(c.get(key), bool):
                raise SizingError(f"{path}: corner[{i}] key '{key}' missing or of the wrong "
                                  f"type")
        corners.append(Corner(c["name"], c["process"], int(c["temp"]), c.get("res", "typical"),
                              c.get("cap", "typical"), float(c["vdd"])))
    rows = {s["name"]: s for s in data.get("spec", [])}
    for need in ("gbw", "pm", "offset", "supply_current", "ocm_error") if rows_needed else ():
        if need not in rows:
            raise SizingError(f"{path}: no row {need}")
    if not corners:
        raise SizingError(f"{path}: no corner")
    return corners, rows


# ---- formulas ----

def gm_from_gbw(gbw_hz: float, cc_f: float) -> float:
    """gm1 = 2 pi GBW Cc."""
    if gbw_hz <= 0:
        raise SizingError(f"gbw={gbw_hz:g} Hz: must be above 0")
    if cc_f <= 0:
        raise SizingError(f"cc={cc_f:g} F: must be above 0")
    return 2 * math.pi * gbw_hz * cc_f


def w_over_l(i_a: float, ucox: float, vov: float, mirror: bool = False) -> float:
    """W/L = 2 ID / (ucox Vov^2), strong inversion."""
    if mirror and not VOV_MIN - 1e-9 <= vov <= VOV_MAX + 1e-9:
        raise SizingError(f"vov={vov:g} V: a mirror device needs Vov from {VOV_MIN:g} to "
                          f"{VOV_MAX:g} V (Rules of thumb, GBW to layout matching §2.4)")
    if vov <= 0 or i_a <= 0 or ucox <= 0:
        raise SizingError(f"W/L needs ID, ucox and Vov above 0, got {i_a:g} A, {ucox:g} A/V2, "
                          f"{vov:g} V")
    return 2 * i_a / (ucox * vov * vov)


def rz_start(gm2: float) -> float:
    """Rz = 1/gm2, the method's start."""
    return 1.0 / gm2


def rz_cancel(gm2: float, c2_f: float, cc_f: float) -> float:
    """Rz that puts the zero on the second-stage pole, (1 + C2/Cc)/gm2."""
    return (1.0 + c2_f / cc_f) / gm2


def pole_meets(pole_hz: float, gbw_hz: float, per_gbw: float = POLE_PER_GBW) -> bool:
    """A non-dominant pole at per_gbw x GBW or above."""
    return pole_hz >= per_gbw * gbw_hz


def phase_meets(sum_deg: float, budget_deg: float = PHASE_BUDGET_DEG) -> bool:
    """The non-dominant phase sum within its budget."""
    return sum_deg <= budget_deg


def range_meets(ratio: float, least: float = RANGE_MIN) -> bool:
    """The bottom sources' sink with the CMFB pair steered, over the folding current."""
    return ratio >= least


def fold_meets(ratio: float, least: float = FOLD_PER_TAIL) -> bool:
    """A folding source's current over the tail current."""
    return ratio >= least


def fold_or_supply(ratio: float, total_a: float, i_tail_a: float, i_fold_a: float,
                   supply_max_a: float, least: float = FOLD_PER_TAIL) -> str:
    """Which of the folding ratio and the supply current gives, and by how much, in words.

    Holding the ratio takes 2 (least I_tail - I_fold) more from the supply, and holding the
    supply current takes the excess off the two folding sources.
    """
    fold_ok, supply_ok = ratio >= least, total_a <= supply_max_a
    if fold_ok and supply_ok:
        return (f"both hold, folding ratio {ratio:.3f} against {least:g} and supply current "
                f"{total_a * 1e6:.1f} uA against {supply_max_a * 1e6:.0f} uA")
    if not fold_ok:
        extra = 2 * (least * i_tail_a - i_fold_a)
        if total_a + extra <= supply_max_a:
            return (f"the folding ratio misses ({ratio:.3f} against {least:g}), and "
                    f"{extra / 2 * 1e6:.1f} uA more a side holds it within the supply current "
                    f"({(total_a + extra) * 1e6:.1f} uA against {supply_max_a * 1e6:.0f} uA)")
        return (f"the folding ratio gives, {ratio:.3f} against {least:g}, since holding it "
                f"takes the supply current to {(total_a + extra) * 1e6:.1f} uA against "
                f"{supply_max_a * 1e6:.0f} uA")
    cut = (total_a - supply_max_a) / 2
    left = (i_fold_a - cut) / i_tail_a
    if left >= least:
        return (f"the supply current misses ({total_a * 1e6:.1f} uA against "
                f"{supply_max_a * 1e6:.0f} uA), and {cut * 1e6:.1f} uA less a side in the "
                f"folding sources holds it with the folding ratio at {left:.3f}")
    return (f"the supply current gives, {total_a * 1e6:.1f} uA against "
            f"{supply_max_a * 1e6:.0f} uA, since holding it takes the folding ratio to "
            f"{left:.3f} against {least:g}")


def divider_sigma(vcm: float, k: float, sigma_segment: float, counts: tuple[float, ...]) -> float:
    """Sigma of the output common mode from the two dividers' ratio mismatch, V.

    The loop holds k_sense Vocm = k_ref VCM, and a ratio Rb/(Rt + Rb) moves by (1 - k) times
    the difference of its two resistors' relative errors. counts are the segment counts of the
    sense top (both sense resistors in parallel), the sense bottom, the reference top and the
    reference bottom.
    """
    if not 0 < k < 1 or sigma_segment < 0 or any(n <= 0 for n in counts):
        raise SizingError(f"divider sigma needs 0 < k < 1, sigma >= 0 and segment counts above "
                          f"0, got k {k:g}, sigma {sigma_segment:g}, counts {counts}")
    return vcm * (1 - k) * sigma_segment * math.sqrt(sum(1 / n for n in counts))


def segment_sigma(w_um: float, polyres_um: float, body: float, head: float) -> float:
    """Relative sigma of one res_high_po segment, its body's sheet and its head drawn apart.

    The kit scales the body's draw by 1/sqrt(w l) and the head's by 1/sqrt(w).
    """
    if w_um <= 0 or polyres_um <= 0:
        raise SizingError(f"segment sigma needs w and l above 0, got {w_um:g} and "
                          f"{polyres_um:g} um")
    r_body, r_head = res_high_po_parts(w_um, polyres_um)
    return math.hypot(r_body * body / math.sqrt(w_um * polyres_um),
                      r_head * head / math.sqrt(w_um)) / (r_body + r_head)


def lag_deg(f_hz: float, pole_hz: float) -> float:
    """Phase of one real pole at f."""
    return math.degrees(math.atan(f_hz / pole_hz))


def pelgrom_area(avt_mv_um: float, sigma_mv: float, margin: float = AREA_MARGIN) -> float:
    """Gate area of each device of a pair for a sigma, plus the systematic margin, um^2."""
    if avt_mv_um <= 0 or sigma_mv <= 0:
        raise SizingError(f"Pelgrom area needs AVT and sigma above 0, got {avt_mv_um:g} mV*um "
                          f"and {sigma_mv:g} mV")
    return margin * (avt_mv_um / sigma_mv) ** 2


def offset_share(avt_mv_um: float, area_um2: float, gm: float, gm1: float) -> float:
    """A pair's sigma referred to the input by its gm over gm1, mV."""
    return avt_mv_um / math.sqrt(area_um2) * gm / gm1


def worst(values: dict[str, float], largest: bool = True) -> tuple[str, float]:
    """Key and value of the largest (or least) entry, the first such key on a tie."""
    if not values:
        raise SizingError("worst of nothing")
    pick = max if largest else min
    key = pick(values, key=lambda k: values[k])
    return key, values[key]


def settle(step, state: dict[str, float], passes: int = PASSES, tol: float = SETTLE) -> dict:
    """Iterate step(state) -> new state until every value moves less than tol, relative.

    The state's keys are named by step, so a value that still moves after the last pass names
    the step that did not settle.
    """
    for n in range(1, passes + 1):
        new = step(dict(state))
        moved = {k: abs(new[k] - state[k]) / max(abs(new[k]), 1e-30) for k in new}
        state = new
        if all(m <= tol for m in moved.values()):
            state["passes"] = n
            return state
    k, m = worst(moved)
    raise SizingError(f"{k} did not settle in {passes} passes (last move {m:.2e}, "
                      f"limit {tol:.0e})")


def fingers(w_um: float, pair: bool) -> tuple[int, float]:
    """Finger count (even for a pair's devices) and finger width on the 5 nm grid."""
    n = max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))
    if pair and n % 2:
        n += 1
    wf = max(W_MIN_UM, round(w_um / n / 0.005) * 0.005)
    return n, wf


def unit_split(ref_w: float, ref_even: bool, ratios: list[float], evens: list[bool],
               what: str = "reference") -> tuple[int, float, list[int]]:
    """Least finger count of a reference, from its own split up, that gives each ratioed
    device a whole (and even where asked) count of the same finger, with that finger's width."""
    n0 = fingers(ref_w, ref_even)[0]
    for n in range(n0, 8 * n0 + 1):
        if ref_even and n % 2:
            continue
        wf = round(ref_w / n / 0.005) * 0.005
        if wf < W_MIN_UM:
            break
        counts = [r * n for r in ratios]
        if all(abs(c - round(c)) <= 1e-3 * c and round(c) >= 1 and (not e or round(c) % 2 == 0)
               for c, e in zip(counts, evens)):
            return n, wf, [round(c) for c in counts]
    raise SizingError(f"{what}: no finger count from {n0} gives ratios "
                      f"{', '.join(f'{r:.4g}' for r in ratios)} whole fingers of at least "
                      f"{W_MIN_UM:g} um")


def res_factor(res: str) -> float:
    """res_high_po at a corner over typical."""
    return RES_SHEET_CORNER_OHM[res] / RES_SHEET_OHM


def mim_unit_f(side_um: float = MIM_SIDE_UM, cap: str = "typical") -> float:
    """One square MIM unit: area and perimeter capacitance."""
    return (MIM_CA_FF_UM2[cap] * side_um ** 2 + MIM_CP_FF_UM[cap] * 4 * side_um) * 1e-15


# ---- kit lookups ----

@dataclass
class Op:
    """One device at its current at one corner."""
    vgs: float
    vt: float
    vov: float
    gm_id: float
    gm: float
    cdg: float
    cgg: float
    cdd: float
    gds: float


class Kit:
    """The kit's tables and the AVT fit, read once."""

    def __init__(self, kit_path: Path | None = None, avt_path: Path | None = None):
        from sizing import avt, kit
        self.kitmod, self.avtmod = kit, avt
        try:
            self.kit = kit.load(kit_path)
            self.avt = avt.load(avt_path)
            self.res_mm = avt.kit_res_coefficient("res_high_po")
        except (kit.KitError, avt.AvtError) as e:
            raise SizingError(str(e)) from None

    def lengths(self, device: str) -> list[float]:
        try:
            return [float(x) for x in self.kit["devices"][device]["lengths_um"]]
        except KeyError:
            raise SizingError(f"device={device!r}: not in the kit parameters (devices "
                              f"{', '.join(self.kit['devices'])})") from None

    def p(self, device: str, corner: str, l_um: float) -> dict:
        try:
            return self.kitmod.params(self.kit, device, corner, l_um)
        except self.kitmod.KitError as e:
            raise SizingError(str(e)) from None

    def col(self, device, corner, l_um, column, vgs) -> float:
        try:
            return self.kitmod.interp(self.kit, device, corner, l_um, column, vgs)
        except self.kitmod.KitError as e:
            raise SizingError(str(e)) from None

    def vgs_at(self, device, corner, l_um, id_w) -> float:
        try:
            return self.kitmod.vgs_at(self.kit, device, corner, l_um, "id_w_a_per_um", id_w)
        except self.kitmod.KitError as e:
            raise SizingError(str(e)) from None

    def avt_mv_um(self, device: str) -> float:
        try:
            return float(self.avtmod.avt(self.avt, device))
        except self.avtmod.AvtError as e:
            raise SizingError(str(e)) from None

    def avt_l_um(self, device: str) -> float:
        try:
            self.avtmod.avt(self.avt, device)
            return float(self.avt["devices"][device]["l_um"])
        except self.avtmod.AvtError as e:
            raise SizingError(str(e)) from None
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"AVT fit of {device}: no l_um, the length it was fitted at") \
                from None

    def op(self, device: str, corner: Corner, l_um: float, w_um: float, i_a: float,
           vsb: float = 0.0) -> Op:
        """Op point at a drain current, from the tables; body effect from the 0.6 V fit."""
        p = self.p(device, corner.key, l_um)
        vgs0 = self.vgs_at(device, corner.key, l_um, i_a / w_um)
        vt0 = p["vt_v"]
        dvt = (p["vt_vsb_0p6_v"] - vt0) * (math.sqrt(PHI2 + vsb) - math.sqrt(PHI2)) / \
            (math.sqrt(PHI2 + 0.6) - math.sqrt(PHI2))
        c = lambda name: self.col(device, corner.key, l_um, name, vgs0)
        gm_id = c("gm_id_per_v")
        wl = w_um * l_um
        # intrinsic tables, so the gate-drain overlap joins cdg, and both overlaps cgg
        overlap = p["cgdo_w_f_per_um"] * w_um
        return Op(vgs0 + dvt, vt0 + dvt, vgs0 - vt0, gm_id, gm_id * i_a,
                  c("cdg_wl_f_per_um2") * wl + overlap, c("cgg_wl_f_per_um2") * wl + 2 * overlap,
                  c("cdd_w_f_per_um") * w_um, c("gds_id_per_v") * i_a)


# ---- design ----

@dataclass
class Device:
    """One device of fdota's size table (of a pair, one side)."""
    name: str
    device: str
    l_um: float
    w_um: float
    i_a: float
    count: int
    role: str
    mirror: bool = False
    vov_plan: float = 0.2
    split: tuple[int, float] | None = None
    # drawn length where it differs from l_um, the two fingers at twice the length that keep W/L
    drawn_l_um: float | None = None

    @property
    def even(self) -> bool:
        # every device, since the layout's matched groups draw a unit as two fingers
        return True

    def table(self) -> dict:
        n, wf = self.split or fingers(self.w_um, self.even)
        return {"name": self.name, "device": self.device, "role": self.role,
                "count": self.count, "w_um": round(n * wf, 3),
                "l_um": self.drawn_l_um or self.l_um,
                "fingers": n, "finger_w_um": wf, "id_ua": round(self.i_a * 1e6, 3),
                "vov_plan_v": round(self.vov_plan, 4), "mirror": self.mirror}


@dataclass
class Report:
    """Lines of the sizing report, each step's inputs and results, and unmet rules."""
    lines: list[str] = field(default_factory=list)
    unmet: list[str] = field(default_factory=list)

    def say(self, text: str) -> None:
        self.lines.append(text)
        print(text, flush=True)

    def rule(self, ok: bool, text: str) -> None:
        self.say(f"    {'meets' if ok else 'MISSES'}  {text}")
        if not ok:
            self.unmet.append(text)


class Sizing:
    """fdota's hand sizing on the kit tables, the method's six steps."""

    def __init__(self, kit: Kit, corners: list[Corner], rows: dict, gbw_margin: float = GBW_MARGIN,
                 pair_l_um: float = PAIR_L_MAX, moderate: bool | None = None):
        if gbw_margin <= 0:
            raise SizingError(f"gbw_margin={gbw_margin:g}: must be above 0")
        self.kit, self.corners, self.rows = kit, corners, rows
        self.gbw_goal = float(rows["gbw"]["min"]) * 1e6 * gbw_margin
        if self.gbw_goal <= 0:
            raise SizingError(f"gbw goal {self.gbw_goal:g} Hz: must be above 0")
        self.supply_max = float(rows["supply_current"]["max"]) * 1e-6
        self.ocm_max = min(abs(float(rows["ocm_error"][k])) for k in ("min", "max")) * 1e-3
        self.typ = next((c for c in corners if c.res == "typical" and c.cap == "typical"
                         and c.temp == 27), corners[0])
        # the pair at the length where its AVT was fitted
        self.pair_l = min(pair_l_um, kit.avt_l_um("nfet_01v8"))
        self.moderate = moderate
        self.avt = {d: kit.avt_mv_um(d) for d in ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")}

    # step helpers
    def ucox(self, device: str, l_um: float) -> float:
        return self.kit.p(device, self.typ.key, l_um)["ucox_a_per_v2"]

    def size_w(self, device: str, l_um: float, i_a: float, vov: float, mirror=False) -> float:
        return w_over_l(i_a, self.ucox(device, l_um), vov, mirror) * l_um

    def length_for_area(self, device: str, area: float, i_a: float, vov: float,
                        floor: float) -> float:
        """Least table length at or above floor whose W at Vov gives the area."""
        for l_um in sorted(self.kit.lengths(device)):
            if l_um >= floor and self.size_w(device, l_um, i_a, vov) * l_um >= area:
                return l_um
        return max(self.kit.lengths(device))

    def ctr(self, c: Corner, w1: float, l1: float, i1: float) -> float:
        return abs(self.kit.op("nfet_01v8", c, l1, w1, i1).cdg)

    # the loop
    def pair(self, i1: float, area: float) -> tuple[float, float]:
        """W and L of each input device: the default at Vov 150 mV, or the moderate pair."""
        if self.moderate:
            return area / self.pair_l, self.pair_l
        l1 = self.default_l(area)
        return area / l1, l1

    def default_cc(self, l1: float, area: float) -> tuple[float, float, float]:
        """Input current, width and the largest Cc at the GBW goal, pair at Vov 150 mV."""
        i1 = area * self.ucox("nfet_01v8", l1) * VOV_MIN ** 2 / (2 * l1 * l1)
        w1 = area / l1
        cc = min(self.kit.op("nfet_01v8", c, l1, w1, i1).gm /
                 (2 * math.pi * self.gbw_goal * c.mim) for c in self.corners)
        return i1, w1, cc

    def lag_holds(self, cc: float, w1: float, l1: float, i1: float) -> bool:
        allow = CHANNEL_ALLOWANCE.get(l1, 0.23)
        return all(cc * c.mim >= CC_PER_CTR * (1 + allow) * self.ctr(c, w1, l1, i1)
                   for c in self.corners)

    def default_l(self, area: float) -> float:
        """The AVT fit's length where the lag rule holds there, else the next shorter one.

        At a fixed Vov the pair's current scales C_tr and gm1 alike, so only its length
        decides the lag, and its area sets its current. The AVT holds at its own length.
        """
        lengths = sorted((x for x in self.kit.lengths("nfet_01v8") if x <= self.pair_l),
                         reverse=True)
        for l1 in lengths:
            i1, w1, cc = self.default_cc(l1, area)
            if self.lag_holds(cc, w1, l1, i1):
                return l1
        return lengths[-1]

    def loop(self, state: dict) -> dict:
        i1, area = state["step 2 (input pair current)"], state["step 6 (pair area)"]
        w1, l1 = self.pair(i1, area)
        if self.moderate:
            # step 1: Cc from C_tr at cap low, then gm1 at every corner
            allow = CHANNEL_ALLOWANCE.get(l1, 0.23)
            cc_new = max(CC_PER_CTR * (1 + allow) * self.ctr(c, w1, l1, i1) / c.mim
                         for c in self.corners)
            i1_new = worst({c.name: gm_from_gbw(self.gbw_goal, cc_new * c.mim) /
                            self.kit.op("nfet_01v8", c, l1, w1, i1).gm_id
                            for c in self.corners})[1]
        else:
            # steps 1 and 2: the area fixes the current at Vov 150 mV, Cc the GBW
            i1_new, w1, cc_new = self.default_cc(l1, area)
        # step 6: pair area from its share of the sigma budget
        gm1 = self.kit.op("nfet_01v8", self.typ, l1, w1, i1_new).gm
        area_new = pelgrom_area(self.avt["nfet_01v8"], self.sigma_pair(i1_new, gm1))
        return {"step 1 (Cc)": cc_new, "step 2 (input pair current)": i1_new,
                "step 6 (pair area)": area_new}

    # step 6 in the loop: folding sources and sinks at their Vov, each at the least length
    # that holds its share, the pair takes what their shares leave of the sigma budget
    def others(self, i1: float, gm1: float) -> dict[str, tuple[float, float, float]]:
        """Share (mV), length and width of the folding sources and the sinks."""
        i_fold = FOLD_PER_TAIL * 2 * i1
        i_sink = i_fold - i1
        out = {}
        for name, dev, i_a, vov in (("fold", "pfet_01v8", i_fold, FOLD_VOV),
                                    ("sink", "nfet_01v8", i_sink, SINK_VOV)):
            for l_um in sorted(self.kit.lengths(dev)):
                if l_um < MIRROR_L_MIN:
                    continue
                w = self.size_w(dev, l_um, i_a, vov, True)
                share = offset_share(self.avt[dev], w * l_um, 2 * i_a / vov, gm1)
                if share <= SHARE_BUDGET_MV[name]:
                    break
            out[name] = (share, l_um, w)
        return out

    def sigma_pair(self, i1: float, gm1: float) -> float:
        left = SIGMA_BUDGET_MV ** 2 - sum(v[0] ** 2 for v in self.others(i1, gm1).values())
        if left <= (0.3 * SIGMA_BUDGET_MV) ** 2:
            raise SizingError(f"step 6: the folding sources and sinks take "
                              f"{math.sqrt(SIGMA_BUDGET_MV ** 2 - left):.3f} mV of the "
                              f"{SIGMA_BUDGET_MV:g} mV sigma budget, under 0.3 of it is left "
                              f"for the pair")
        return math.sqrt(left)

    # ---- the whole design from the loop's fixed point ----
    def build(self, moderate: bool) -> dict:
        """Every device and passive, with each rule's figure at every corner."""
        self.moderate = moderate
        a0 = pelgrom_area(self.avt["nfet_01v8"], 0.7 * SIGMA_BUDGET_MV)
        s = settle(self.loop, {"step 1 (Cc)": 1e-12, "step 2 (input pair current)": 20e-6,
                               "step 6 (pair area)": a0})
        d: dict = {"moderate": moderate, "passes": s["passes"]}
        # Cc as an even count of MIM units
        unit = mim_unit_f()
        n_cc = 2 * math.ceil(s["step 1 (Cc)"] / unit / 2 - 1e-6)
        cc = n_cc * unit
        # currents as whole counts of the unit, the tail also for the slew at cap high
        i_gbw = math.ceil(2 * s["step 2 (input pair current)"] / UNIT_A - 1e-6) * UNIT_A
        cc_high = cc * max(c.mim for c in self.corners)
        i_slew = math.ceil(SLEW_MARGIN * SLEW_V_PER_S * cc_high / UNIT_A - 1e-6) * UNIT_A
        i_tail = max(i_gbw, i_slew)
        d["i_tail_gbw"], d["i_tail_slew"] = i_gbw, i_slew
        i1 = i_tail / 2
        i_fold = math.ceil(FOLD_PER_TAIL * i_tail / UNIT_A - 1e-6) * UNIT_A
        i_b = i_fold - i1
        w1, l1 = self.pair(i1, s["step 6 (pair area)"])
        oth = self.others(i1, self.kit.op("nfet_01v8", self.typ, l1, w1, i1).gm)
        fold_l, sink_l = oth["fold"][1], oth["sink"][1]
        d["fold_l"], d["sink_l"] = fold_l, sink_l
        # the fixed bottom source in whole half units, so it takes whole fingers of IBIAS's diode
        i_fixed = math.floor((1 - SINK_CM_SHARE) * i_b / (UNIT_A / 2) + 1e-6) * UNIT_A / 2
        dev = {
            "in": Device("in", "nfet_01v8", l1, w1, i1, 2, "input pair", False,
                         self.kit.op("nfet_01v8", self.typ, l1, w1, i1).vov),
            "tail": Device("tail", "nfet_01v8", sink_l,
                           self.size_w("nfet_01v8", sink_l, i_tail, TAIL_VOV, True), i_tail, 1,
                           "tail source", True, TAIL_VOV),
            "fold": Device("fold", "pfet_01v8", fold_l,
                           self.size_w("pfet_01v8", fold_l, i_fold, FOLD_VOV, True), i_fold, 2,
                           "folding source", True, FOLD_VOV),
            "casc_p": Device("casc_p", "pfet_01v8_lvt", CASC_L,
                             self.size_w("pfet_01v8_lvt", CASC_L, i_b, CASC_VOV), i_b, 2,
                             "PMOS cascode", False, CASC_VOV),
            "casc_n": Device("casc_n", "nfet_01v8", CASC_L,
                             self.size_w("nfet_01v8", CASC_L, i_b, CASC_VOV), i_b, 2,
                             "NMOS cascode", False, CASC_VOV),
            "sink": Device("sink", "nfet_01v8", sink_l,
                           self.size_w("nfet_01v8", sink_l, i_fixed, SINK_VOV, True), i_fixed, 2,
                           "bottom source, fixed part", True, SINK_VOV),
            "sink_cm": Device("sink_cm", "nfet_01v8", sink_l,
                              self.size_w("nfet_01v8", sink_l, i_b - i_fixed, SINK_VOV, True),
                              i_b - i_fixed, 2,
                              "bottom source, CMFB driven part", True, SINK_VOV),
        }
        d.update(i1=i1, i_tail=i_tail, i_fold=i_fold, i_b=i_b, n_cc=n_cc, cc=cc, dev=dev,
                 allow=CHANNEL_ALLOWANCE.get(l1, 0.23))
        # bias set by the cascode generators: each mirror at 3 Vov of its worst corner
        vov = lambda k, c: self.op(dev[k], c).vov
        d["vds_sink"] = VDS_PER_VOV * max(vov("sink", c) for c in self.corners)
        d["vsd_fold"] = VDS_PER_VOV * max(vov("fold", c) for c in self.corners)
        self.cmfb_devices(d)
        self.second_stage(d)
        self.cmfb(d)
        self.bias(d)
        # the size table's order, signal path first
        first = ("in", "tail", "fold", "casc_p", "casc_n", "sink", "sink_cm", "amp", "load")
        d["dev"] = {**{k: dev[k] for k in first}, **{k: v for k, v in dev.items()
                                                     if k not in first}}
        for ref, kin in FAMILIES.items():
            r = dev[ref]
            n, wf, counts = unit_split(r.w_um, r.even, [dev[k].w_um / r.w_um for k in kin],
                                       [dev[k].even for k in kin], ref)
            r.split = (n, wf)
            for k, c in zip(kin, counts):
                dev[k].split = (c, wf)
        self.corner_figures(d)
        return d

    def ff_hot(self) -> str:
        """The fast process's hottest corner, where the phase sum is read."""
        fast = [c for c in self.corners if c.process == "ff"] or self.corners
        return max(fast, key=lambda c: c.temp).name

    def op(self, device: Device, c: Corner, vsb: float = 0.0) -> Op:
        return self.kit.op(device.device, c, device.l_um, device.w_um, device.i_a, vsb)

    def x1_floor(self, d: dict, c: Corner) -> float:
        """Least first-stage output that keeps the NMOS cascode saturated over the sink."""
        return d["vds_sink"] + self.op(d["dev"]["casc_n"], c).vov + SAT_MARGIN_V

    def amp_vov(self, d: dict, i2: float) -> float:
        """Least Vov of the second-stage device, in the window, whose VGS holds X1 up."""
        for k in range(0, 21):
            v = VOV_MIN + k * (VOV_MAX - VOV_MIN) / 20
            w = self.size_w("nfet_01v8", AMP_L, i2, v)
            if all(self.kit.op("nfet_01v8", c, AMP_L, w, i2).vgs >= self.x1_floor(d, c)
                   for c in self.corners):
                return v
        return VOV_MAX

    def second_stage(self, d: dict) -> None:
        """Steps 4 and 5: gm2 from p3 and the phase budget, Rz at the cancelling value."""
        dev = d["dev"]
        c_in = self.op(dev["in"], self.typ).cgg
        # the sense capacitor counts whole, the sense node being still for a differential signal
        d["c2"] = CL_F + c_in + d["cs"]
        i2 = math.ceil(SLEW_V_PER_S * (CL_F + d["cc"]) / UNIT_A) * UNIT_A
        d["i2_slew"] = i2
        for _ in range(200):
            v2 = self.amp_vov(d, i2)
            dev["amp"] = Device("amp", "nfet_01v8", AMP_L, self.size_w("nfet_01v8", AMP_L, i2, v2),
                                i2, 2, "second stage", False, v2)
            dev["load"] = Device("load", "pfet_01v8", d["fold_l"],
                                 self.size_w("pfet_01v8", d["fold_l"], i2, LOAD_VOV, True), i2, 2,
                                 "second-stage load", True, LOAD_VOV)
            gm2 = self.op(dev["amp"], self.typ).gm
            d["rz_start"] = rz_start(gm2)
            d["rz_cancel"] = rz_cancel(gm2, d["c2"], d["cc"])
            figs = self.pick_rz(d)
            if all(f["phase_sum"] <= PHASE_BUDGET_DEG and f["p3"] >= P3_PER_GBW * f["gbw"]
                   for f in figs.values()) or i2 >= 250e-6:
                break
            i2 += UNIT_A
        d["i2"] = i2

    def pick_rz(self, d: dict) -> dict[str, dict]:
        """Rz from 1/gm2 up to 1.5 times the cancelling value, the least worst phase sum."""
        best = None
        lo, hi = d["rz_start"], 1.5 * d["rz_cancel"]
        for k in range(41):
            d["rz_w"], d["rz_l"], d["rz"] = self.resistor(lo + (hi - lo) * k / 40, RZ_W_UM)
            figs = {c.name: self.poles(d, c) for c in self.corners}
            top = max(f["phase_sum"] for f in figs.values())
            if best is None or top < best[0] - 1e-9:
                best = (top, d["rz_w"], d["rz_l"], d["rz"], figs)
        _, d["rz_w"], d["rz_l"], d["rz"], figs = best
        return figs

    def resistor(self, ohm: float, w_um: float) -> tuple[float, float, float]:
        """Body length of one res_high_po segment nearest a value, and what it gives."""
        r = lambda body: res_high_po_ohm(w_um, body + POLYRES_EXT_UM)
        lo, hi = 0.5, 200.0
        if r(lo) > ohm:
            return w_um, lo, r(lo)
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if r(mid) < ohm else (lo, mid)
        l_um = round(hi / 0.005) * 0.005
        return w_um, l_um, r(l_um)

    def poles(self, d: dict, c: Corner) -> dict[str, float]:
        """GBW and every non-dominant term at one corner, Hz and degrees."""
        dev = d["dev"]
        o_in, o_cp = self.op(dev["in"], c), self.op(dev["casc_p"], c)
        o_cn, o_amp = self.op(dev["casc_n"], c), self.op(dev["amp"], c)
        o_fold, o_load = self.op(dev["fold"], c), self.op(dev["load"], c)
        cc = d["cc"] * c.mim
        gbw = o_in.gm / (2 * math.pi * cc)
        ctr = abs(o_in.cdg) * (1 + d["allow"])
        lag = o_in.gm / (2 * math.pi * ctr)
        c_fold = o_fold.cdd + o_in.cdd + o_cp.cgg
        fold = o_cp.gm / (2 * math.pi * c_fold)
        c1 = o_amp.cgg + o_cp.cdd + o_cn.cdd
        rz = d["rz"] * res_factor(c.res)
        p3 = 1 / (2 * math.pi * rz * c1)
        c2 = CL_F + o_in.cgg + o_load.cdd + o_amp.cdd + d["cs"] * c.mim
        p2 = o_amp.gm * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
        gap = rz - 1 / o_amp.gm
        z = 1 / (2 * math.pi * cc * gap) if gap > 0 else -1 / (2 * math.pi * cc * max(-gap, 1e-3))
        doublet = max(0.0, lag_deg(gbw, p2) - lag_deg(gbw, z))
        terms = {"lag_deg": lag_deg(gbw, lag), "fold_deg": lag_deg(gbw, fold),
                 "p3_deg": lag_deg(gbw, p3), "doublet_deg": doublet}
        # DC gain: gm1 into the cascode node's resistance, then the second stage
        o_sink = self.op(dev["sink"], c)
        r_up = o_cp.gm / o_cp.gds / (o_fold.gds + o_in.gds)
        r_down = o_cn.gm / o_cn.gds / o_sink.gds
        r1 = 1 / (1 / r_up + 1 / r_down)
        a2 = o_amp.gm / (o_amp.gds + o_load.gds)
        gain = o_in.gm * r1 * a2
        return {"gbw": gbw, "lag": lag, "fold": fold, "p3": p3, "p2": p2, "z": z,
                "c1": c1, "c2": c2, "r1": r1, "a2": a2, **terms,
                "phase_sum": sum(terms.values()),
                "gm1": o_in.gm, "dc_gain_db": 20 * math.log10(gain)}

    def cmfb_devices(self, d: dict) -> None:
        """The error amplifier and the sense capacitors, which load the outputs."""
        dev = d["dev"]
        i_sensed = CMFB_TAIL_A * CMFB_SENSED_SHARE
        w_u = self.size_w("pfet_01v8_lvt", CMFB_L, i_sensed, CMFB_VOV)
        dev["cmfb_in"] = Device("cmfb_in", "pfet_01v8_lvt", CMFB_L, w_u, i_sensed, 1,
                                "CMFB pair, sensed side", False, CMFB_VOV)
        dev["cmfb_ref"] = Device("cmfb_ref", "pfet_01v8_lvt", CMFB_L, 3 * w_u,
                                 CMFB_TAIL_A - i_sensed, 1, "CMFB pair, reference side", False,
                                 CMFB_VOV)
        dev["cmfb_tail"] = Device("cmfb_tail", "pfet_01v8", d["fold_l"],
                                  dev["fold"].w_um * CMFB_TAIL_A / dev["fold"].i_a, CMFB_TAIL_A,
                                  1, "CMFB tail", True, FOLD_VOV)
        sink = dev["sink_cm"]
        dev["cmfb_diode"] = Device("cmfb_diode", "nfet_01v8", d["sink_l"],
                                   sink.w_um * i_sensed / sink.i_a, i_sensed, 1,
                                   "CMFB load, drives the sinks", True, SINK_VOV)
        dev["cmfb_load"] = Device("cmfb_load", "nfet_01v8", d["sink_l"],
                                  sink.w_um * (CMFB_TAIL_A - i_sensed) / sink.i_a,
                                  CMFB_TAIL_A - i_sensed, 1, "CMFB load, reference side", True,
                                  SINK_VOV)
        d["sink_ratio"] = sink.i_a / i_sensed
        d["sink_fixed"] = dev["sink"].i_a
        # Bridge each sense resistor with a MIM, and the bottom one with its ratio's share, so
        # the divider keeps its ratio past the pole that the CMFB pair's gate makes at the
        # sense node with megohms (about 2 MHz).
        c_gate = self.op(dev["cmfb_in"], self.typ).cgg
        unit = mim_unit_f()
        n_cs = 2 * math.ceil(max(SENSE_CAP_PER_GATE * c_gate, SENSE_CAP_MIN_F) / unit / 2)
        d["sense_cap"] = {"units": n_cs, "side_um": MIM_SIDE_UM}
        d["cs"] = n_cs * unit

    def cmfb(self, d: dict) -> None:
        """Sense resistors and dividers, once the second stage's output resistance is known."""
        dev = d["dev"]
        o_amp, o_load = self.op(dev["amp"], self.typ), self.op(dev["load"], self.typ)
        d["rout2"] = 1 / (o_amp.gds + o_load.gds)
        seg_w, seg_l = SENSE_W_UM, SENSE_BODY_UM
        seg = res_high_po_ohm(seg_w, seg_l + POLYRES_EXT_UM)
        d["segment_ohm"] = seg
        d["sense_want"] = max(SENSE_PER_ROUT * d["rout2"], 1e6)
        # divider ratio: the largest whole-segment ratio that keeps the CMFB tail at 3 Vov
        top, bottom = next(((t, b) for t, b in DIVIDER_RATIOS
                            if all(self.cmfb_headroom(d, c, b / (t + b))[0] >= 0
                                   for c in self.corners)), DIVIDER_RATIOS[-1])
        d["k"] = bottom / (top + bottom)
        d["divider_top"], d["divider_bottom"] = top, bottom
        # Sense resistors in parallel over the bottom resistor, and the reference divider,
        # share one ratio of whole segments, so both shift the common mode alike.
        n = math.ceil(d["sense_want"] / seg / (2 * top)) * 2 * top
        d["sense"] = {"w_um": seg_w, "l_um": seg_l, "segments": n, "ohm": n * seg}
        n_bottom = n // (2 * top) * bottom
        d["sense_bottom"] = {"w_um": seg_w, "l_um": seg_l, "segments": n_bottom,
                             "ohm": n_bottom * seg}
        # Draw the reference divider at 4.7 Mohm or more, so its pin current through 10 kohm
        # moves the output common mode by about 2 mV and not 5 mV at 2.35 Mohm.
        m = math.ceil(REF_DIVIDER_OHM / seg / (top + bottom))
        d["ref_top"] = {"w_um": seg_w, "l_um": seg_l, "segments": m * top, "ohm": m * top * seg}
        d["ref_bottom"] = {"w_um": seg_w, "l_um": seg_l, "segments": m * bottom,
                           "ohm": m * bottom * seg}
        d["ref_divider"] = {"ohm": m * (top + bottom) * seg}
        d["sense_bottom_cap"] = {"units": d["sense_cap"]["units"] * n // n_bottom,
                                 "side_um": MIM_SIDE_UM}

    def cmfb_headroom(self, d: dict, c: Corner, k: float) -> tuple[float, float]:
        """Tail VSD over 3 Vov, and the pair's VSD over its Vov plus margin, at ratio k."""
        dev = d["dev"]
        o_in, o_tail = self.op(dev["cmfb_in"], c), self.op(dev["cmfb_tail"], c)
        o_diode = self.op(dev["cmfb_diode"], c)
        v_src = k * VCM + o_in.vgs
        tail = (VDD - v_src) - VDS_PER_VOV * o_tail.vov
        pair = (v_src - o_diode.vgs) - (o_in.vov + SAT_MARGIN_V)
        return tail, pair

    def bias(self, d: dict) -> None:
        """IBIAS diodes and the low-voltage cascode generators."""
        dev = d["dev"]
        tail, fold = dev["tail"], dev["fold"]
        dev["bias_n"] = Device("bias_n", "nfet_01v8", tail.l_um, tail.w_um * IBIAS_A / tail.i_a,
                               IBIAS_A, 1, "IBIAS diode, serves the tail and the fixed sinks",
                               True, TAIL_VOV)
        dev["bias_p"] = Device("bias_p", "pfet_01v8", d["fold_l"], fold.w_um * IBIAS_A / fold.i_a,
                               IBIAS_A, 1, "PMOS reference diode", True, FOLD_VOV)
        # A generator diode at the cascode's VGS (body effect counted) plus the mirror's VDS
        # puts the cascode's source there; its width comes from the kit table at that VGS.
        for name, kind, casc, target, role in (
                ("bias_cn", "nfet_01v8", dev["casc_n"], d["vds_sink"], "NMOS cascode bias"),
                ("bias_cp", "pfet_01v8_lvt", dev["casc_p"], d["vsd_fold"], "PMOS cascode bias")):
            vgs = target + self.op(casc, self.typ, vsb=target).vgs
            for l_um in sorted(self.kit.lengths(kind)):
                w = IBIAS_A / self.kit.col(kind, self.typ.key, l_um, "id_w_a_per_um", vgs)
                if w >= 2 * W_MIN_UM:
                    break
            vt = self.kit.p(kind, self.typ.key, l_um)["vt_v"]
            dev[name] = Device(name, kind, l_um, w, IBIAS_A, 1, role, False, round(vgs - vt, 4))
            # Draw a diode too narrow for two fingers at the longest table length as two
            # fingers of its width at twice that length, which keeps W/L and so its VGS; two
            # fingers of W_MIN at that length lowered ncasc and left ff_hot's op to ngspice's
            # transient fallback.
            if w < 2 * W_MIN_UM:
                dev[name].split = (2, round(w / 0.005) * 0.005)
                dev[name].drawn_l_um = 2 * l_um
        # each bias branch fed by a mirror of IBIAS or of the PMOS reference
        bias_n, bias_p = dev["bias_n"], dev["bias_p"]
        for name, ref, role in (("bias_pref", bias_n, "sink of the PMOS reference"),
                                ("bias_cn_src", bias_p, "source of the NMOS cascode bias"),
                                ("bias_cp_src", bias_n, "sink of the PMOS cascode bias")):
            dev[name] = Device(name, ref.device, ref.l_um, ref.w_um, IBIAS_A, 1, role, True,
                               ref.vov_plan)

    def terminals(self, d: dict, c: Corner, vs: float, x1: float) -> dict[str, dict]:
        """|VDS| and |VSB| of every device at one corner and VICM 1.3 V; diodes have VDS = VGS."""
        dev = d["dev"]
        v_fold = VDD - d["vsd_fold"]
        v_src = d["k"] * VCM + self.op(dev["cmfb_in"], c).vgs
        v_diode = self.op(dev["cmfb_diode"], c).vgs
        plan = {"in": (v_fold - vs, vs), "tail": (vs, 0.0), "fold": (d["vsd_fold"], 0.0),
                "casc_p": (v_fold - x1, d["vsd_fold"]), "casc_n": (x1 - d["vds_sink"],
                                                                   d["vds_sink"]),
                "sink": (d["vds_sink"], 0.0), "sink_cm": (d["vds_sink"], 0.0),
                "amp": (VCM, 0.0), "load": (VDD - VCM, 0.0),
                "cmfb_in": (v_src - v_diode, 0.0), "cmfb_ref": (v_src - v_diode, 0.0),
                "cmfb_tail": (VDD - v_src, 0.0),
                "bias_pref": (VDD - self.op(dev["bias_p"], c).vgs, 0.0),
                "bias_cn_src": (VDD - self.op(dev["bias_cn"], c).vgs, 0.0),
                "bias_cp_src": (VDD - self.op(dev["bias_cp"], c).vgs, 0.0)}
        out = {}
        for name in dev:
            vds, vsb = plan.get(name, (None, 0.0))
            out[name] = {"vds": None if vds is None else round(vds, 4), "vsb": round(vsb, 4),
                         "diode": vds is None}
        return out

    def lam(self, x: Device, c: Corner) -> float:
        """gds/ID of a device at its current, 1/V."""
        return self.op(x, c).gds / x.i_a

    def mirrored(self, x: Device, c: Corner, vds: float, vds_ref: float) -> float:
        """A mirror's output current with its VDS against its reference diode's."""
        return x.i_a * (1 + self.lam(x, c) * (vds - vds_ref))

    def currents(self, d: dict, c: Corner, vs: dict[float, float], f: dict) -> None:
        """Each mirror's current with its VDS, then the range, the folding ratio, the supply
        current and the output common-mode budget at one corner."""
        dev = d["dev"]
        vgs_bn = self.op(dev["bias_n"], c).vgs
        vsg_bp = self.op(dev["bias_p"], c).vgs
        # PMOS reference: bias_pref's drain sits at VDD less bias_p's VSG
        k_p = 1 + self.lam(dev["bias_pref"], c) * (VDD - vsg_bp - vgs_bn)
        fold = k_p * self.mirrored(dev["fold"], c, d["vsd_fold"], vsg_bp)
        tail = {v: self.mirrored(dev["tail"], c, x, vgs_bn) for v, x in vs.items()}
        sink = self.mirrored(dev["sink"], c, d["vds_sink"], vgs_bn)
        v_src = d["k"] * VCM + self.op(dev["cmfb_in"], c).vgs
        cmt = k_p * self.mirrored(dev["cmfb_tail"], c, VDD - v_src, vsg_bp)
        load = k_p * self.mirrored(dev["load"], c, VDD - VCM, vsg_bp)
        branches = (IBIAS_A * k_p
                    + k_p * self.mirrored(dev["bias_cn_src"], c,
                                          VDD - self.op(dev["bias_cn"], c).vgs, vsg_bp)
                    + self.mirrored(dev["bias_cp_src"], c,
                                    VDD - self.op(dev["bias_cp"], c).vgs, vgs_bn) + IBIAS_A)
        f["i_fold"], f["i_tail"] = fold, max(tail.values())
        f["i_cmfb_tail"], f["tail_by_vicm"] = cmt, tail
        f["fold_ratio"] = fold / f["i_tail"]
        f["total"] = 2 * fold + 2 * load + cmt + branches
        # Steer the whole CMFB tail into the diode. The sinks' VDS falls by what the NMOS
        # cascode's VGS gains at the larger current, and a sink in triode gives less.
        dio, scm, cn = dev["cmfb_diode"], dev["sink_cm"], dev["casc_n"]
        vgs_dio = self.kit.op(dio.device, c, dio.l_um, dio.w_um, cmt).vgs
        i_st = d["sink_ratio"] * cmt
        o_st = self.kit.op(scm.device, c, scm.l_um, scm.w_um, i_st)
        i_cn = sink + i_st
        vds = d["vds_sink"] + self.op(cn, c, d["vds_sink"]).vgs - \
            self.kit.op(cn.device, c, cn.l_um, cn.w_um, i_cn, d["vds_sink"]).vgs
        if vds >= o_st.vov:
            steered = i_st * (1 + o_st.gds / i_st * (vds - vgs_dio))
        else:
            steered = i_st * (2 * o_st.vov * vds - vds * vds) / (o_st.vov * o_st.vov)
        f["steered"], f["sink_fixed"], f["vds_steered"] = steered, sink, vds
        f["range"] = (sink + steered) / fold
        # Output common mode: the diode current that balances each fold node, against the
        # sensed side's share of the CMFB tail, read back through the pair to the sense node.
        o_in, o_ref = self.op(dev["cmfb_in"], c), self.op(dev["cmfb_ref"], c)
        gm_eff = o_in.gm * o_ref.gm / (o_in.gm + o_ref.gm)
        gain = d["sink_ratio"] * (1 + self.lam(scm, c) * (d["vds_sink"] - self.op(dio, c).vgs))
        resid = {v: -((fold - t / 2 - sink) / gain - CMFB_SENSED_SHARE * cmt) / gm_eff
                 for v, t in tail.items()}
        v_worst = max(resid, key=lambda v: abs(resid[v]))
        f["residual_by_vicm"] = resid
        f["i_sink_cm"] = {v: fold - t / 2 - sink for v, t in tail.items()}
        f["cm_gain_db"] = 20 * math.log10(d["k"] * gm_eff * d["sink_ratio"] * f["r1"] * f["a2"])
        f["residual"] = resid[v_worst]
        f["residual_vicm"] = v_worst
        f["residual_out"] = resid[v_worst] / d["k"]
        f["pin"] = -VCM / (d["ref_divider"]["ohm"] * res_factor(c.res)) * RVCM_OHM
        sigma_seg = segment_sigma(SENSE_W_UM, SENSE_BODY_UM + POLYRES_EXT_UM,
                                  self.kit.res_mm["body"], self.kit.res_mm["head"])
        f["segment_sigma"] = sigma_seg
        counts = (2 * d["sense"]["segments"], d["sense_bottom"]["segments"],
                  d["ref_top"]["segments"], d["ref_bottom"]["segments"])
        f["divider_3sigma"] = 3 * divider_sigma(VCM, d["k"], sigma_seg, counts)
        f["ocm_sum"] = abs(f["residual_out"]) + abs(f["pin"]) + f["divider_3sigma"]
        # the op bench's ocm_error by hand, the farthest from zero over VICM
        f["ocm_hand"] = max((x / d["k"] + f["pin"] for x in resid.values()), key=abs)
        # the CMFB pair's own mismatch, 1:3, beside the budget
        a_in = dev["cmfb_in"].w_um * dev["cmfb_in"].l_um
        a_ref = dev["cmfb_ref"].w_um * dev["cmfb_ref"].l_um
        f["cmfb_pair_3sigma"] = 3 * self.avt["pfet_01v8_lvt"] * 1e-3 * \
            math.sqrt((1 / a_in + 1 / a_ref) / 2) / d["k"]

    def slew_noise(self, d: dict, c: Corner, f: dict) -> None:
        """Differential slew and input-referred noise density at one corner, by hand.

        With the pair fully steered each Miller capacitor takes half the tail current, so the
        differential output slews at I_tail / Cc inside, and at 2 I2 / (CL + Cc + Cs) where each
        load lifts its output. The noise is the pair's 8 kT gamma / gm1 with the folding and
        bottom sources added by their gm over gm1, gamma 2/3, thermal only.
        """
        dev = d["dev"]
        cc = d["cc"] * c.mim
        inner = d["i_tail"] / cc
        outer = 2 * d["i2"] / (CL_F + cc + d["cs"] * c.mim)
        f["slew"] = min(inner, outer)
        f["slew_by"] = "the first stage" if inner <= outer else "the second stage"
        gm1 = self.op(dev["in"], c).gm
        others = self.op(dev["fold"], c).gm + self.op(dev["sink"], c).gm + \
            self.op(dev["sink_cm"], c).gm
        kt = 1.380649e-23 * (c.temp + 273.15)
        f["noise"] = math.sqrt(8 * kt * (2 / 3) / gm1 * (1 + others / gm1))

    def corner_figures(self, d: dict) -> None:
        """Headroom, poles, phase, offset, current and range at every corner."""
        dev = d["dev"]
        d["corners"] = {}
        total = (2 * d["i_fold"] + 2 * d["i2"] + CMFB_TAIL_A + (BIAS_BRANCHES + 1) * IBIAS_A)
        d["total"] = total
        for c in self.corners:
            f = self.poles(d, c)
            o_in = self.op(dev["in"], c)
            # headroom at each VICM, the pair's source found with its body effect
            head, vs_all = {}, {}
            for vicm in VICM:
                vs = vicm - o_in.vgs
                for _ in range(8):
                    vs = vicm - self.op(dev["in"], c, max(vs, 0.0)).vgs
                o = self.op(dev["in"], c, max(vs, 0.0))
                v_fold = VDD - d["vsd_fold"]
                vdsat = max(o.vov, 2 / o.gm_id)
                head[vicm] = {"tail": vs - VDS_PER_VOV * self.op(dev["tail"], c).vov,
                              "pair": (v_fold - vs) - (vdsat + SAT_MARGIN_V)}
                vs_all[vicm] = vs
                if vicm == VICM_PLAN:
                    vs_plan = vs
            x1 = self.op(dev["amp"], c).vgs
            f["x1"] = x1
            f["casc_n"] = x1 - d["vds_sink"] - (self.op(dev["casc_n"], c).vov + SAT_MARGIN_V)
            f["casc_p"] = (VDD - d["vsd_fold"] - x1) - (self.op(dev["casc_p"], c).vov +
                                                         SAT_MARGIN_V)
            f["load"] = (VDD - VCM) - VDS_PER_VOV * self.op(dev["load"], c).vov
            f["headroom"] = head
            f["cmfb_tail"], f["cmfb_pair"] = self.cmfb_headroom(d, c, d["k"])
            f["bias"] = self.terminals(d, c, vs_plan, x1)
            # CMFB output node: the sensed diode against the sinks' gates
            o_dio, o_sink = self.op(dev["cmfb_diode"], c), self.op(dev["sink_cm"], c)
            f["cmfb"] = o_dio.gm / (2 * math.pi * (o_dio.cgg + 2 * o_sink.cgg))
            # CM loop crossover by hand: sensed current, mirrored, into the Miller integrator
            o_cmin = self.op(dev["cmfb_in"], c)
            f["cm_ugf"] = (d["sink_ratio"] * d["k"] * o_cmin.gm) / (2 * math.pi * d["cc"] * c.mim)
            # offset shares referred to the input
            gm1 = o_in.gm
            area = lambda k: dev[k].w_um * dev[k].l_um
            shares = {"in": self.avt["nfet_01v8"] / math.sqrt(area("in"))}
            shares["fold"] = offset_share(self.avt["pfet_01v8"], area("fold"),
                                          self.op(dev["fold"], c).gm, gm1)
            # the two parts of a sink mismatch on their own
            shares["sink"] = math.hypot(*(offset_share(self.avt["nfet_01v8"], area(k),
                                                       self.op(dev[k], c).gm, gm1)
                                          for k in ("sink", "sink_cm")))
            f["shares"] = shares
            f["sigma"] = math.sqrt(sum(v * v for v in shares.values()))
            self.currents(d, c, vs_all, f)
            self.slew_noise(d, c, f)
            d["corners"][c.name] = f

    # ---- report ----
    def misses(self, d: dict) -> list[str]:
        """Rules the design misses: phase, poles, headroom, budget, range, offset."""
        out = []
        for name, f in d["corners"].items():
            if not phase_meets(f["phase_sum"]):
                out.append(f"phase sum {f['phase_sum']:.1f} deg at {name}")
            if f["p3"] < P3_PER_GBW * f["gbw"]:
                out.append(f"p3 {f['p3'] / f['gbw']:.2f} x GBW at {name}")
            for k in ("lag", "fold", "cmfb"):
                if not pole_meets(f[k], f["gbw"]):
                    out.append(f"{k} pole {f[k] / f['gbw']:.2f} x GBW at {name}")
            for vicm, h in f["headroom"].items():
                for k, v in h.items():
                    if v < 0:
                        out.append(f"{k} headroom {v * 1000:.0f} mV at {name}, VICM {vicm:g} V")
            for k in ("casc_n", "casc_p", "load", "cmfb_tail", "cmfb_pair"):
                if f[k] < 0:
                    out.append(f"{k} headroom {f[k] * 1000:.0f} mV at {name}")
            if not range_meets(f["range"]):
                out.append(f"correction range {f['range']:.3f} at {name}")
            if not fold_meets(f["fold_ratio"]):
                out.append(f"folding current {f['fold_ratio']:.3f} x tail at {name}")
            if f["total"] > self.supply_max:
                out.append(f"supply current {f['total'] * 1e6:.1f} uA at {name}")
            if f["ocm_sum"] > self.ocm_max:
                out.append(f"output common-mode budget {f['ocm_sum'] * 1e3:.1f} mV at {name}")
            if f["sigma"] > SIGMA_BUDGET_MV:
                out.append(f"offset sigma {f['sigma']:.3f} mV at {name}")
        return out

    def report(self, d: dict, r: Report) -> None:
        """Every step with its inputs and results, and the per-corner rules."""
        dev, typ = d["dev"], self.typ
        o1 = self.op(dev["in"], typ)
        o2 = self.op(dev["amp"], typ)
        gbw_typ = o1.gm / (2 * math.pi * d["cc"])
        r.say(f"step 1  Cc from the input pair's transcapacitance, GBW goal "
              f"{self.gbw_goal / 1e6:.1f} MHz at every corner")
        r.say(f"    C_tr {abs(o1.cdg) * 1e15:.1f} fF at {typ.name}, channel allowance "
              f"{d['allow'] * 100:.0f} %, Cc >= {CC_PER_CTR:g} C_tr at cap low")
        r.say(f"    Cc {d['cc'] * 1e12:.3f} pF ({d['n_cc']} MIM units of {MIM_SIDE_UM:g} um), "
              f"Cc/C_tr {d['cc'] / abs(o1.cdg):.1f}")
        r.say(f"    gm1 = 2 pi GBW Cc: {o1.gm * 1e6:.0f} uS at {typ.name} "
              f"(GBW there {gbw_typ / 1e6:.1f} MHz), {d['passes']} passes to settle")
        r.say("step 2  every device at its Vov, W/L = 2 ID / (ucox Vov^2)")
        r.say(f"    {'device':<13}{'type':<15}{'ID uA':>8}{'Vov hand':>10}{'Vov table':>10}"
              f"{'W um':>9}{'L um':>7}{'fingers':>9}")
        for k, x in dev.items():
            t = x.table()
            vt = self.op(x, typ).vov
            r.say(f"    {k:<13}{x.device:<15}{x.i_a * 1e6:8.2f}{x.vov_plan:10.3f}{vt:10.3f}"
                  f"{t['w_um']:9.2f}{x.l_um:7.2f}{t['fingers']:9d}")
        pair = dev["in"]
        if d["moderate"]:
            r.say(f"    the input pair is the moderate-inversion pair, Vov "
                  f"{self.op(pair, typ).vov * 1000:.0f} mV, gm/ID {o1.gm_id:.1f}: a deviation "
                  f"from this step")
        r.say("step 3  VDS of every mirror against 3 Vov, at every corner and VICM (margin, mV)")
        r.say(f"    mirrors set by the cascode bias: sink VDS {d['vds_sink']:.3f} V, fold VSD "
              f"{d['vsd_fold']:.3f} V (3 Vov of the worst corner)")
        for name, f in d["corners"].items():
            h = "  ".join(f"VICM {v:g}: tail {x['tail'] * 1000:+.0f} pair {x['pair'] * 1000:+.0f}"
                          for v, x in f["headroom"].items())
            r.say(f"    {name:<8} X1 {f['x1']:.3f} V  casc_n {f['casc_n'] * 1000:+.0f}  "
                  f"casc_p {f['casc_p'] * 1000:+.0f}  load {f['load'] * 1000:+.0f}  "
                  f"cmfb tail {f['cmfb_tail'] * 1000:+.0f} pair {f['cmfb_pair'] * 1000:+.0f}  {h}")
        r.say("step 4  Rz")
        r.say(f"    1/gm2 {d['rz_start']:.0f} ohm, cancelling (1 + C2/Cc)/gm2 "
              f"{d['rz_cancel']:.0f} ohm with C2 {d['c2'] * 1e12:.3f} pF")
        r.say(f"    drawn {d['rz']:.0f} ohm ({d['rz'] * o2.gm:.2f}/gm2), res_high_po "
              f"{d['rz_w']:g} x {d['rz_l']:g} um, the least worst phase sum from 1/gm2 to 1.5 "
              f"times the cancelling value")
        r.say(f"step 5  non-dominant poles against {POLE_PER_GBW:g} x GBW, p3 against "
              f"{P3_PER_GBW:g} x GBW, phase sum against {PHASE_BUDGET_DEG:g} deg")
        for name, f in d["corners"].items():
            g = f["gbw"]
            r.say(f"    {name:<8} GBW {g / 1e6:5.1f} MHz  lag {f['lag'] / g:5.1f}x  fold "
                  f"{f['fold'] / g:5.1f}x  p3 {f['p3'] / g:5.1f}x  cmfb {f['cmfb'] / g:5.1f}x  "
                  f"(CM loop {f['cm_ugf'] / 1e6:.1f} MHz, {f['cmfb'] / f['cm_ugf']:.1f}x)  "
                  f"p2 {f['p2'] / g:4.1f}x (cancelled)  phase {f['lag_deg']:.1f}+"
                  f"{f['fold_deg']:.1f}+{f['p3_deg']:.1f}+{f['doublet_deg']:.1f} = "
                  f"{f['phase_sum']:.1f} deg")
        name, f = worst({k: v["phase_sum"] for k, v in d["corners"].items()})
        r.rule(phase_meets(f), f"phase sum {f:.1f} deg at {name}, the worst corner")
        name, g = worst({k: v["gbw"] for k, v in d["corners"].items()}, largest=False)
        r.rule(g >= self.gbw_goal / GBW_MARGIN, f"GBW {g / 1e6:.1f} MHz at {name}, the "
                                                 f"slowest corner")
        r.say("step 6  offset: pair area from Pelgrom plus 50 %, shares referred by gm/gm1")
        r.say(f"    AVT (dVGS fit) nfet_01v8 {self.avt['nfet_01v8']:.2f}, pfet_01v8 "
              f"{self.avt['pfet_01v8']:.2f} mV*um; pair {pair.w_um:.1f} x {pair.l_um:g} um "
              f"= {pair.w_um * pair.l_um:.0f} um^2 each")
        for name, f in d["corners"].items():
            top, v = worst(f["shares"])
            r.say(f"    {name:<8} " + "  ".join(f"{k} {x:.3f}" for k, x in f["shares"].items())
                  + f"  total {f['sigma']:.3f} mV, largest {top}")
        name, s = worst({k: v["sigma"] for k, v in d["corners"].items()})
        r.rule(s <= SIGMA_BUDGET_MV, f"offset sigma {s:.3f} mV at {name} against "
                                     f"{SIGMA_BUDGET_MV:g} mV")
        r.say(f"    tail {d['i_tail'] * 1e6:.1f} uA, the larger of {d['i_tail_gbw'] * 1e6:.1f} uA "
              f"for gm1 and {d['i_tail_slew'] * 1e6:.1f} uA for {SLEW_MARGIN:g} x "
              f"{SLEW_V_PER_S / 1e6:g} V/us of differential slew into Cc at cap high")
        r.say("currents and the CMFB")
        r.say(f"    tail {d['i_tail'] * 1e6:.1f} uA, fold {d['i_fold'] * 1e6:.1f} uA a side "
              f"({d['i_fold'] / d['i_tail']:.2f} x tail), second stage {d['i2'] * 1e6:.1f} uA "
              f"a side, CMFB {CMFB_TAIL_A * 1e6:.0f} uA, bias {BIAS_BRANCHES} x "
              f"{IBIAS_A * 1e6:.0f} uA and IBIAS, {d['total'] * 1e6:.1f} uA in all")
        r.say("    each mirror's current below moves with its VDS against its diode's by gds/ID")
        r.say(f"correction range, the bottom sources' sink with the whole CMFB tail in the "
              f"diode over the folding current, against {RANGE_MIN:g}")
        for name, f in d["corners"].items():
            r.say(f"    {name:<8} fixed {f['sink_fixed'] * 1e6:5.1f} uA + steered "
                  f"{f['steered'] * 1e6:5.1f} uA (VDS {f['vds_steered']:.3f} V) over fold "
                  f"{f['i_fold'] * 1e6:5.1f} uA = {f['range']:.3f}")
        name, v = worst({k: f["range"] for k, f in d["corners"].items()}, largest=False)
        r.rule(range_meets(v), f"correction range {v:.3f} at {name}, the worst corner, against "
                               f"{RANGE_MIN:g}")
        r.say(f"folding current over the tail current (at least {FOLD_PER_TAIL:g}, the tail at "
              f"its largest VICM) beside the supply current (at most "
              f"{self.supply_max * 1e6:.0f} uA)")
        for name, f in d["corners"].items():
            r.say(f"    {name:<8} fold {f['i_fold'] * 1e6:5.1f} uA, tail {f['i_tail'] * 1e6:5.1f} "
                  f"uA, ratio {f['fold_ratio']:.3f}, supply {f['total'] * 1e6:6.1f} uA")
        name, v = worst({k: f["fold_ratio"] for k, f in d["corners"].items()}, largest=False)
        r.rule(fold_meets(v), f"folding current {v:.3f} x tail at {name}, the worst corner, "
                              f"against {FOLD_PER_TAIL:g}")
        f = d["corners"][name]
        name_t, t = worst({k: f["total"] for k, f in d["corners"].items()})
        r.rule(t <= self.supply_max, f"supply current {t * 1e6:.1f} uA at {name_t}, the worst "
                                     f"corner, against {self.supply_max * 1e6:.0f} uA")
        r.say("    " + fold_or_supply(v, t, f["i_tail"], f["i_fold"], self.supply_max))
        r.say("slew and noise by hand, the differential output's slew against the slew row and "
              "the input-referred thermal noise against the noise row")
        for name, f in d["corners"].items():
            r.say(f"    {name:<8} slew {f['slew'] / 1e6:5.1f} V/us ({f['slew_by']})  noise "
                  f"{f['noise'] * 1e9:5.2f} nV/rtHz")
        hot = self.ff_hot()
        f = d["corners"][hot]
        r.say(f"phase budget at {hot}: phase sum {f['phase_sum']:.1f} deg against "
              f"{PHASE_BUDGET_DEG:g}, pm {90 - f['phase_sum']:.1f} deg by hand (make compare "
              f"sets the loop bench's pm beside it in doc/hand-vs-sim.md)")
        r.say(f"output common mode at {self.ocm_max * 1e3:g} mV or less: the CMFB's residual "
              f"at the sense node over the divider ratio {d['k']:.3f}, the VCM pin's current "
              f"through {RVCM_OHM / 1e3:g} kohm and 3 sigma of the two dividers' ratios "
              f"({d['corners'][self.typ.name]['segment_sigma'] * 100:.3f} % a sense segment "
              f"from the kit's body and head coefficients, {self.kit.res_mm['body_source']}), "
              f"in mV")
        for name, f in d["corners"].items():
            r.say(f"    {name:<8} CM loop gain {f['cm_gain_db']:5.1f} dB  residual "
                  f"{f['residual'] * 1e3:+6.2f} at VICM {f['residual_vicm']:g}, "
                  f"{f['residual_out'] * 1e3:+6.2f} over k  pin {f['pin'] * 1e3:+5.2f}  "
                  f"dividers {f['divider_3sigma'] * 1e3:4.2f}  sum {f['ocm_sum'] * 1e3:5.2f}")
        name, v = worst({k: f["ocm_sum"] for k, f in d["corners"].items()})
        r.rule(v <= self.ocm_max, f"output common-mode budget {v * 1e3:.2f} mV at {name}, the "
                                  f"worst corner, against {self.ocm_max * 1e3:g} mV")
        name, v = worst({k: f["cmfb_pair_3sigma"] for k, f in d["corners"].items()})
        r.say(f"    beside the budget, not in it: the CMFB pair's own 3 sigma mismatch over k is "
              f"{v * 1e3:.1f} mV (AVT {self.avt['pfet_01v8_lvt']:.2f} mV*um, "
              f"{dev['cmfb_in'].w_um:.2f} and {dev['cmfb_ref'].w_um:.2f} x "
              f"{dev['cmfb_in'].l_um:g} um)")
        r.say(f"    sense capacitors {d['sense_cap']['units']} MIM units each, the bottom one "
              f"{d['sense_bottom_cap']['units']}, for a ratio that holds at high frequency")
        r.say(f"    sense resistors {d['sense']['ohm'] / 1e6:.3f} Mohm each "
              f"({d['sense']['segments']} segments), {d['sense']['ohm'] / d['rout2']:.0f} x the "
              f"second stage's {d['rout2'] / 1e3:.0f} kohm; divider ratio {d['k']:.2f}")
        ref = d["ref_divider"]["ohm"]
        r.rule(ref * res_factor("low") >= REF_DIVIDER_LOW_OHM,
               f"reference divider {ref / 1e6:.2f} Mohm drawn, "
               f"{ref * res_factor('low') / 1e6:.2f} Mohm at res low against "
               f"{REF_DIVIDER_LOW_OHM / 1e6:g}; VCM pin {VCM / (ref * res_factor('low')) * 1e6:.2f}"
               f" uA at res low")
        for text in self.misses(d):
            if text not in " ".join(r.unmet):
                r.rule(False, text)


def choose(s: Sizing, r: Report) -> dict:
    """The default design, or the moderate-inversion pair where the default misses."""
    default = s.build(moderate=False)
    options = [("default, Vov 150 mV", False, default["dev"]["in"].l_um, default)]
    s.pair_l = default["dev"]["in"].l_um
    options.append((f"moderate, L {s.pair_l:g} um", True, s.pair_l, s.build(moderate=True)))
    r.say("the input pair: the method's default against moderate-inversion pairs")
    for label, _, _, d in options:
        o = s.op(d["dev"]["in"], s.typ)
        phase = max(f["phase_sum"] for f in d["corners"].values())
        lag = max(f["lag_deg"] for f in d["corners"].values())
        r.say(f"    {label:<21} pair {d['dev']['in'].w_um:.1f}/{d['dev']['in'].l_um:g} um, "
              f"gm/ID {o.gm_id:.1f}, tail {d['i_tail'] * 1e6:.1f} uA, total "
              f"{d['total'] * 1e6:.1f} uA, Cc {d['cc'] * 1e12:.2f} pF, lag up to {lag:.1f} deg, "
              f"phase sum up to {phase:.1f} deg, {len(s.misses(d))} rules missed")
    miss_d = s.misses(default)
    # fewest rules missed, then least current; the default wins a tie
    label, moderate, l1, d = min(options, key=lambda o: (len(s.misses(o[3])), o[3]["total"],
                                                         o[1]))
    if not moderate:
        r.say("    the sizing takes the default pair")
        s.moderate = False
        return s.build(moderate=False)
    r.say(f"    the sizing takes the {label} pair, a deviation from step 2, since the default "
          f"misses {len(miss_d)} rules: {'; '.join(miss_d)}")
    s.moderate, s.pair_l = True, l1
    return s.build(moderate=True)


# ---- files ----

def size_table(s: Sizing, d: dict, unmet: list[str]) -> dict:
    """fdota's size table."""
    return {
        "generator": "sizing/hand.py (cielo-match size); do not edit, rerun it",
        "kit_params": "sizing/kit_params.json", "avt_params": "sizing/avt_params.json",
        "pair": "moderate inversion" if d["moderate"] else "default, Vov 150 mV",
        "conditions": {"vdd": VDD, "vcm": VCM, "rvcm_ohm": RVCM_OHM, "ibias_a": IBIAS_A,
                       "cl_f": CL_F, "vicm": list(VICM)},
        "devices": [{**x.table(), "bias": {name: f["bias"][k] for name, f in d["corners"].items()}}
                    for k, x in d["dev"].items()],
        "cc": {"units": d["n_cc"], "side_um": MIM_SIDE_UM, "c_typical_pf": round(d["cc"] * 1e12, 4)},
        "rz": {"w_um": d["rz_w"], "l_um": round(d["rz_l"], 3), "segments": 1,
               "ohm": round(d["rz"], 1)},
        "divider_ratio": round(d["k"], 6),
        "sense_cap": d["sense_cap"], "sense_bottom_cap": d["sense_bottom_cap"],
        **{k: {**d[k], "ohm": round(d[k]["ohm"])}
           for k in ("sense", "sense_bottom", "ref_top", "ref_bottom")},
        "currents_ua": {k: round(v * 1e6, 3) for k, v in (
            ("tail", d["i_tail"]), ("fold", d["i_fold"]), ("second_stage", d["i2"]),
            ("cmfb", CMFB_TAIL_A), ("total", d["total"]))},
        "bias": {"vds_sink_v": round(d["vds_sink"], 4), "vsd_fold_v": round(d["vsd_fold"], 4)},
        "corners": {name: {"gbw_mhz": round(f["gbw"] / 1e6, 3),
                           "gm1_us": round(f["gm1"] * 1e6, 2),
                           "p2_mhz": round(f["p2"] / 1e6, 3),
                           "pm_deg": round(90 - f["phase_sum"], 2),
                           "dc_gain_db": round(f["dc_gain_db"], 2),
                           "phase_sum_deg": round(f["phase_sum"], 2),
                           "sigma_mv": round(f["sigma"], 4), "x1_v": round(f["x1"], 4),
                           "range": round(f["range"], 3),
                           "fold_ratio": round(f["fold_ratio"], 3),
                           "idd_ua": round(f["total"] * 1e6, 2),
                           "cm_gain_db": round(f["cm_gain_db"], 2),
                           "ocm_error_mv": round(f["ocm_hand"] * 1e3, 3),
                           "ocm_budget_mv": {"residual_over_k": round(f["residual_out"] * 1e3, 3),
                                             "pin": round(f["pin"] * 1e3, 3),
                                             "dividers_3sigma": round(f["divider_3sigma"] * 1e3, 3),
                                             "sum": round(f["ocm_sum"] * 1e3, 3)},
                           "cmfb_pair_3sigma_mv": round(f["cmfb_pair_3sigma"] * 1e3, 2),
                           "slew_v_per_us": round(f["slew"] / 1e6, 2),
                           "slew_by": f["slew_by"],
                           "noise_nv_rthz": round(f["noise"] * 1e9, 3),
                           "mirrors": {
                               "fold_ua": round(f["i_fold"] * 1e6, 3),
                               "tail_ua": round(f["tail_by_vicm"][VICM_PLAN] * 1e6, 3),
                               "sink_ua": round(f["sink_fixed"] * 1e6, 3),
                               "sink_cm_ua": round(f["i_sink_cm"][VICM_PLAN] * 1e6, 3),
                               "cmfb_tail_ua": round(f["i_cmfb_tail"] * 1e6, 3),
                               "residual_mv": round(f["residual_by_vicm"][VICM_PLAN] * 1e3, 3)}}
                    for name, f in d["corners"].items()},
        "unmet": unmet,
    }


def conditions_text() -> str:
    """benches/conditions.spice."""
    vicm = " ".join(f"vicm{i + 1}={v:g}" for i, v in enumerate(VICM))
    return (f"* fdota bench conditions\n"
            f"* Written by sizing/hand.py (cielo-match size); do not edit, rerun it.\n"
            f".param vdd={VDD:g} vcm={VCM:g} rvcm={RVCM_OHM:g} ibias={IBIAS_A:g} "
            f"cl={CL_F:g}\n"
            f".param {vicm}\n")


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="cielo-match size",
                                description="fdota's hand sizing on the kit tables and the AVT fit")
    p.add_argument("--kit", type=Path, default=None, help="kit parameters (sizing/kit_params.json)")
    p.add_argument("--avt", type=Path, default=None, help="AVT fit (sizing/avt_params.json)")
    p.add_argument("--limits", type=Path, default=LIMITS, help="the specification's limits")
    p.add_argument("--sizes", type=Path, default=SIZES, help="size table to write")
    p.add_argument("--conditions", type=Path, default=CONDITIONS, help="bench conditions to write")
    p.add_argument("--gbw-margin", type=float, default=GBW_MARGIN,
                   help="GBW goal over the gbw row at the slowest corner")
    args = p.parse_args(argv)
    try:
        if args.gbw_margin <= 0:
            raise SizingError(f"gbw_margin={args.gbw_margin:g}: must be above 0")
        corners, rows = read_spec(args.limits)
        s = Sizing(Kit(args.kit, args.avt), corners, rows, gbw_margin=args.gbw_margin)
        r = Report()
        d = choose(s, r)
        s.report(d, r)
    except SizingError as e:
        print(f"cielo-match size: error: {e}", file=sys.stderr)
        return 2
    args.sizes.parent.mkdir(parents=True, exist_ok=True)
    args.sizes.write_text(json.dumps(size_table(s, d, r.unmet), indent=1) + "\n")
    args.conditions.parent.mkdir(parents=True, exist_ok=True)
    args.conditions.write_text(conditions_text())
    print(f"size: wrote {args.sizes} and {args.conditions}; {len(r.unmet)} rules unmet")
    for text in r.unmet:
        print(f"    unmet: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
