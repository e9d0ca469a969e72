* review6 case 2: does the feedback load the outputs with the OTA's own input?  tt, 27 C.
* One half of the differential loop as an ideal two-stage Miller sketch (fdota's first hand estimates):
* gm1 = 2*pi*40 MHz*0.4 pF = 100.5 uS, C1 = 0.2 pF, Cc = 0.4 pF, CL = 1 pF, gm2 = 2.136 mS puts gm2/C_eff at
* 5 x GBW for C_eff = C2 + C1 + C1*C2/Cc = 1.7 pF, Rz = 1/gm2 (Rules of thumb, GBW to layout matching, sec. 3.2).
* The loop is broken at gm1's control (an ideal VCCS draws nothing), so v(out)/v(in) is the loop gain at
* unity feedback; the input it feeds back to is the kit's input device of case3_gm_phase.sp (device a,
* 150 um^2, W = 19.4 um, L = 7.75 um, 8.8 uA, gate at VICM = 1.3 V, tail and folding node AC grounds).
*   a: feedback through an ideal balun (VCVS with CM shift): the output sees only CL (the bench first drafted)
*   b: feedback through a series DC source per side (the case's fix): the output drives the device's gate
*   c: CL + 0.85 pF ideal capacitor (the case's hand figure)
*   d: the device alone, gate driven by an AC source: its input capacitance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param gm1 = 100.5u gm2 = 2.136m
Vin in 0 dc 0 ac 1
.subckt half in out
G1 x1 0 in 0 {gm1}
R1 x1 0 10Meg
C1 x1 0 0.2p
Cc x1 m 0.4p
Rz m out {1/gm2}
G2 out 0 x1 0 {gm2}
R2 out 0 20k
CL out 0 1p
.ends
* input device with its bias: gate g, tail held by a current sink and a large capacitor, drain at the folding node
.subckt indev g
X1 fold g tail 0 sky130_fd_pr__nfet_01v8 w=19.4 l=7.75 nf=2
Vfold fold 0 1.3
It tail 0 8.8u
Ct tail 0 1
.ends
* a: ideal balun
Xha in outa half
Eba ga shifta outa 0 1
Vsa shifta 0 1.3
Xda ga indev
* b: series level shift, the output carries the gate current
Xhb in outb half
Vsb gb outb 1.3
Xdb gb indev
* c: ideal 0.85 pF
Xhc in outc half
Cinc outc 0 0.85p
* d: input capacitance
Vgd gd 0 dc 1.3 ac 1
Xdd gd indev
.control
set noaskquit
ac dec 200 1e3 1e10
let cin = imag(-i(vgd))/(2*pi*frequency)*1e15
meas ac cin_ff find cin at=1e6
foreach k a b c
  let mag = db(v(out$k))
  let ph = 180/pi*cph(v(out$k))
  meas ac gbw_hz when mag=0
  meas ac ph_at_gbw find ph when mag=0
  let gbw_mhz = gbw_hz/1e6
  let pm_deg = 180 + ph_at_gbw
  let gain_1khz_db = mag[0]
  echo "loop_$k: gain_1khz_db = $&gain_1khz_db  gbw_mhz = $&gbw_mhz  pm_deg = $&pm_deg"
end
* hand: C_eff and gm2/C_eff over GBW without and with the input capacitance just measured
let ceff_a_pf = 1 + 0.2 + 0.2*1/0.4
let c2_b = 1 + cin_ff/1000
let ceff_b_pf = c2_b + 0.2 + 0.2*c2_b/0.4
let p2_over_gbw_a = 2.136e-3/(ceff_a_pf*1e-12)/(100.5e-6/0.4e-12)
let p2_over_gbw_b = 2.136e-3/(ceff_b_pf*1e-12)/(100.5e-6/0.4e-12)
echo "hand: ceff_a_pf = $&ceff_a_pf  ceff_b_pf = $&ceff_b_pf  p2_over_gbw_a = $&p2_over_gbw_a  p2_over_gbw_b = $&p2_over_gbw_b"
.endc
.end
