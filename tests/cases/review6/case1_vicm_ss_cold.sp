* review6 case 1: input common-mode range at ss_cold (ss, 0 C).  The hand-sized input pair (case3_gm_phase.sp device a:
* 150 um^2 at W/L = 2.5, W = 19.4 um, L = 7.75 um) on an nfet_01v8 tail mirror (W = 10 um, L = 2 um, 1:1 from a
* 17.6 uA diode, 2 x 8.8 uA: the pair current for gm1 = 100 uS at tt, case3_gm_phase.sp); drains held at 1.3 V
* (the folding node's first estimate).  VICM is swept; printed: tail current, tail VDS against its vdsat and
* 3 Vov (Rules of thumb, GBW to layout matching, sec. 2.4), VGS and gm of one input device.  gbw scales with gm1.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
Vdd vdd 0 1.8
Iref vdd nref 17.6u
Xref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
Xtail tail nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
Xinp fp vicm tail 0 sky130_fd_pr__nfet_01v8 w=19.4 l=7.75 nf=2
Xinn fn vicm tail 0 sky130_fd_pr__nfet_01v8 w=19.4 l=7.75 nf=2
Vfp fp 0 1.3
Vfn fn 0 1.3
Vicm vicm 0 1.3
.control
set noaskquit
save all @m.xtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xtail.msky130_fd_pr__nfet_01v8[vth]
+ @m.xinp.msky130_fd_pr__nfet_01v8[gm] @m.xinp.msky130_fd_pr__nfet_01v8[vth] @m.xinp.msky130_fd_pr__nfet_01v8[vdsat]
* reference point: VICM = 1.3 V, the nominal input common mode
op
let itail_ref = -(i(vfp)+i(vfn))
let gm_ref = @m.xinp.msky130_fd_pr__nfet_01v8[gm]
let vov_tail_mv = (v(nref) - @m.xtail.msky130_fd_pr__nfet_01v8[vth])*1000
let vdsat_tail_mv = @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]*1000
let vgs_in = v(vicm) - v(tail)
let vth_in = @m.xinp.msky130_fd_pr__nfet_01v8[vth]
let vsb_in = v(tail)
echo "at_1v3: vgs_in = $&vgs_in  vth_in = $&vth_in  vsb_in = $&vsb_in  vov_tail_mv = $&vov_tail_mv  vdsat_tail_mv = $&vdsat_tail_mv"
set itail_ref_v = $&itail_ref
set gm_ref_v = $&gm_ref
set vov_tail_v = $&vov_tail_mv
foreach vi 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.50 1.70 1.80
  alter vicm dc = $vi
  op
  let itail_ua = -(i(vfp)+i(vfn))*1e6
  let vds_tail = v(tail)
  let vdsat_t = @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]
  let gm1_us = @m.xinp.msky130_fd_pr__nfet_01v8[gm]*1e6
  let itail_rel = itail_ua*1e-6/$itail_ref_v
  let gm1_rel = gm1_us*1e-6/$gm_ref_v
  let vds_in = 1.3 - v(tail)
  let vdsat_in = @m.xinp.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vicm = $vi  itail_ua = $&itail_ua  vds_tail = $&vds_tail  vdsat_tail = $&vdsat_t  gm1_us = $&gm1_us  itail_rel = $&itail_rel  gm1_rel = $&gm1_rel  vds_in = $&vds_in  vdsat_in = $&vdsat_in"
end
* where the tail leaves 3 Vov (lower end by the 3 Vov rule) and where gm1 has fallen 2 % and 5 %
dc vicm 0.8 1.8 1m
let gmr = @m.xinp.msky130_fd_pr__nfet_01v8[gm]/$gm_ref_v
let vds_over_3vov = v(tail)/(3*$vov_tail_v*1e-3)
meas dc vicm_gm_minus2pct when gmr=0.98 cross=1
meas dc vicm_gm_minus5pct when gmr=0.95 cross=1
meas dc vicm_tail_3vov when vds_over_3vov=1 cross=1
let vds_over_vdsat = v(tail)/@m.xtail.msky130_fd_pr__nfet_01v8[vdsat]
meas dc vicm_tail_at_vdsat when vds_over_vdsat=1 cross=1
.endc
.end
