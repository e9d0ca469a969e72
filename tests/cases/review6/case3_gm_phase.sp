* review6 case 3: phase of the input device's transadmittance y21 = id/vg at gm = 100 uS, tt 27 C.
* gm1 = 2*pi*40 MHz*0.4 pF = 100 uS (Rules of thumb, GBW to layout matching, sec. 2.1; fdota's first GBW and Cc estimate).
* Device a: the case's sizing, 150 um^2 at W/L = 2.5 (W = 19.4 um, L = 7.75 um).
* Device b: the case's fix, same area at L = 1 um (W = 150 um).  Device c: same area at L = 2 um (W = 75 um).
* Source at 0.45 V (tail with 3 Vov at Vov 150 mV under it), body at 0, drain held at 1.3 V (folding
* node): drain and source are AC grounds, so -i(vd)/vg is y21 of the device alone, overlap capacitance included.
* Kit nfet_01v8 models are quasi-static (trnqsmod = 0, acnqsmod = 0, capmod = 2, xpart = 0: 40/60 charge partition,
* continuous/models_fet.spice); the op's cdg is the intrinsic quasi-static transcapacitance (overlap excluded);
* tau_overlap_ns = tau_sim_ns - |cdg|/gm is the part from overlap and fringe capacitance, which grows with W.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* a: case sizing: 150 um^2, W/L = 2.5
Xa da ga sa 0 sky130_fd_pr__nfet_01v8 w=19.4 l=7.75 nf=2
Vda da 0 1.3
Vsa sa 0 0.45
Vga ga 0 dc 1.0 ac 1
* b: fix: same area, L = 1 um
Xb db gb sb 0 sky130_fd_pr__nfet_01v8 w=150 l=1 nf=10
Vdb db 0 1.3
Vsb sb 0 0.45
Vgb gb 0 dc 1.0 ac 1
* c: same area, L = 2 um
Xc dc gc sc 0 sky130_fd_pr__nfet_01v8 w=75 l=2 nf=6
Vdc dc 0 1.3
Vsc sc 0 0.45
Vgc gc 0 dc 1.0 ac 1
.control
set noaskquit
* gate voltage for gm = 100 uS in each device, from a DC sweep
dc vga 0.5 1.6 1m
let gma = deriv(-i(vda))
meas dc vga_set when gma=100u
set vga_v = $&vga_set
dc vgb 0.5 1.6 1m
let gmb = deriv(-i(vdb))
meas dc vgb_set when gmb=100u
set vgb_v = $&vgb_set
dc vgc 0.5 1.6 1m
let gmc = deriv(-i(vdc))
meas dc vgc_set when gmc=100u
set vgc_v = $&vgc_set
alter vga dc = $vga_v
alter vgb dc = $vgb_v
alter vgc dc = $vgc_v
op
let cox_ff_um2 = 3.9*8.854e-12/4.148e-9*1e3
echo "cox_ff_um2 = $&cox_ff_um2   (epsrox 3.9, toxe 4.148 nm of nshort_model)"
let id_ua_a = -i(vda)*1e6
let gm_us_a = @m.xa.msky130_fd_pr__nfet_01v8[gm]*1e6
let gm_over_id_a = gm_us_a/id_ua_a
let vgs_a = v(ga) - 0.45
let vov_mv_a = (vgs_a - @m.xa.msky130_fd_pr__nfet_01v8[vth])*1000
let cgg_ff_a = @m.xa.msky130_fd_pr__nfet_01v8[cgg]*1e15
let cgd_ff_a = @m.xa.msky130_fd_pr__nfet_01v8[cgd]*1e15
let cdg_ff_a = @m.xa.msky130_fd_pr__nfet_01v8[cdg]*1e15
let coxwl_ff_a = cox_ff_um2*19.4*7.75
let tau_hand_ns_a = 4/15*coxwl_ff_a/gm_us_a
let ph40_hand_deg_a = -180/pi*atan(2*pi*40e6*tau_hand_ns_a*1e-9)
let tau_cdg_ns_a = abs(cdg_ff_a)/gm_us_a
echo "dev_a: w_um = 19.4  l_um = 7.75  nf = 2  vgs = $&vgs_a  id_ua = $&id_ua_a  gm_us = $&gm_us_a  gm_over_id = $&gm_over_id_a  vov_mv = $&vov_mv_a"
echo "dev_a: cgg_ff = $&cgg_ff_a  cgd_ff = $&cgd_ff_a  cdg_ff = $&cdg_ff_a  coxwl_ff = $&coxwl_ff_a  tau_hand_ns = $&tau_hand_ns_a  tau_cdg_ns = $&tau_cdg_ns_a  ph40_hand_deg = $&ph40_hand_deg_a"
set gma_v = $&gm_us_a
set cdga_v = $&cdg_ff_a
let id_ua_b = -i(vdb)*1e6
let gm_us_b = @m.xb.msky130_fd_pr__nfet_01v8[gm]*1e6
let gm_over_id_b = gm_us_b/id_ua_b
let vgs_b = v(gb) - 0.45
let vov_mv_b = (vgs_b - @m.xb.msky130_fd_pr__nfet_01v8[vth])*1000
let cgg_ff_b = @m.xb.msky130_fd_pr__nfet_01v8[cgg]*1e15
let cgd_ff_b = @m.xb.msky130_fd_pr__nfet_01v8[cgd]*1e15
let cdg_ff_b = @m.xb.msky130_fd_pr__nfet_01v8[cdg]*1e15
let coxwl_ff_b = cox_ff_um2*150*1
let tau_hand_ns_b = 4/15*coxwl_ff_b/gm_us_b
let ph40_hand_deg_b = -180/pi*atan(2*pi*40e6*tau_hand_ns_b*1e-9)
let tau_cdg_ns_b = abs(cdg_ff_b)/gm_us_b
echo "dev_b: w_um = 150  l_um = 1  nf = 10  vgs = $&vgs_b  id_ua = $&id_ua_b  gm_us = $&gm_us_b  gm_over_id = $&gm_over_id_b  vov_mv = $&vov_mv_b"
echo "dev_b: cgg_ff = $&cgg_ff_b  cgd_ff = $&cgd_ff_b  cdg_ff = $&cdg_ff_b  coxwl_ff = $&coxwl_ff_b  tau_hand_ns = $&tau_hand_ns_b  tau_cdg_ns = $&tau_cdg_ns_b  ph40_hand_deg = $&ph40_hand_deg_b"
set gmb_v = $&gm_us_b
set cdgb_v = $&cdg_ff_b
let id_ua_c = -i(vdc)*1e6
let gm_us_c = @m.xc.msky130_fd_pr__nfet_01v8[gm]*1e6
let gm_over_id_c = gm_us_c/id_ua_c
let vgs_c = v(gc) - 0.45
let vov_mv_c = (vgs_c - @m.xc.msky130_fd_pr__nfet_01v8[vth])*1000
let cgg_ff_c = @m.xc.msky130_fd_pr__nfet_01v8[cgg]*1e15
let cgd_ff_c = @m.xc.msky130_fd_pr__nfet_01v8[cgd]*1e15
let cdg_ff_c = @m.xc.msky130_fd_pr__nfet_01v8[cdg]*1e15
let coxwl_ff_c = cox_ff_um2*75*2
let tau_hand_ns_c = 4/15*coxwl_ff_c/gm_us_c
let ph40_hand_deg_c = -180/pi*atan(2*pi*40e6*tau_hand_ns_c*1e-9)
let tau_cdg_ns_c = abs(cdg_ff_c)/gm_us_c
echo "dev_c: w_um = 75  l_um = 2  nf = 6  vgs = $&vgs_c  id_ua = $&id_ua_c  gm_us = $&gm_us_c  gm_over_id = $&gm_over_id_c  vov_mv = $&vov_mv_c"
echo "dev_c: cgg_ff = $&cgg_ff_c  cgd_ff = $&cgd_ff_c  cdg_ff = $&cdg_ff_c  coxwl_ff = $&coxwl_ff_c  tau_hand_ns = $&tau_hand_ns_c  tau_cdg_ns = $&tau_cdg_ns_c  ph40_hand_deg = $&ph40_hand_deg_c"
set gmc_v = $&gm_us_c
set cdgc_v = $&cdg_ff_c
ac lin 4 10e6 40e6
let y21_a = -i(vda)
let ph_a = 180/pi*cph(y21_a)
let mg_a = mag(y21_a)/($gma_v*1e-6)
let tau_ns_a = -tan(ph_a*pi/180)/(2*pi*frequency)*1e9
let p10 = ph_a[0]
let p20 = ph_a[1]
let p40 = ph_a[3]
let t40 = tau_ns_a[3]
let m40 = mg_a[3]
let tx = t40 - $cdga_v*(-1)/$gma_v
echo "dev_a: y21_phase_10mhz_deg = $&p10  y21_phase_20mhz_deg = $&p20  y21_phase_40mhz_deg = $&p40  tau_sim_ns = $&t40  y21_mag_over_gm_40mhz = $&m40  tau_overlap_ns = $&tx"
let y21_b = -i(vdb)
let ph_b = 180/pi*cph(y21_b)
let mg_b = mag(y21_b)/($gmb_v*1e-6)
let tau_ns_b = -tan(ph_b*pi/180)/(2*pi*frequency)*1e9
let p10 = ph_b[0]
let p20 = ph_b[1]
let p40 = ph_b[3]
let t40 = tau_ns_b[3]
let m40 = mg_b[3]
let tx = t40 - $cdgb_v*(-1)/$gmb_v
echo "dev_b: y21_phase_10mhz_deg = $&p10  y21_phase_20mhz_deg = $&p20  y21_phase_40mhz_deg = $&p40  tau_sim_ns = $&t40  y21_mag_over_gm_40mhz = $&m40  tau_overlap_ns = $&tx"
let y21_c = -i(vdc)
let ph_c = 180/pi*cph(y21_c)
let mg_c = mag(y21_c)/($gmc_v*1e-6)
let tau_ns_c = -tan(ph_c*pi/180)/(2*pi*frequency)*1e9
let p10 = ph_c[0]
let p20 = ph_c[1]
let p40 = ph_c[3]
let t40 = tau_ns_c[3]
let m40 = mg_c[3]
let tx = t40 - $cdgc_v*(-1)/$gmc_v
echo "dev_c: y21_phase_10mhz_deg = $&p10  y21_phase_20mhz_deg = $&p20  y21_phase_40mhz_deg = $&p40  tau_sim_ns = $&t40  y21_mag_over_gm_40mhz = $&m40  tau_overlap_ns = $&tx"
.endc
.end
