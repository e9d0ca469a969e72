* review6 case 3, ladder sketch: device a of case3_gm_phase.sp (W = 19.4 um, L = 7.75 um, nf = 1) drawn as N series
* segments of L/N sharing one gate, N = 1, 2, 4, 8, tt 27 C.  Each segment is quasi-static; the chain of segments
* is the distributed channel (an RC line), so N = 8 approaches the non-quasi-static response that the kit's
* single-device model (trnqsmod = acnqsmod = 0) leaves out.  Each stack is biased to gm = 100 uS.
* Sketch limits: segments of 0.97 um fall in a shorter-L model bin, and every inner node adds one overlap pair
* (about 2 x 4.75 fF at cgdo 2.45e-10 F/m) that the real channel does not have.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* N = 1: segments of l = 7.75 um
X1_0 d1 g1 s1 0 sky130_fd_pr__nfet_01v8 w=19.4 l=7.75 nf=1
Vd1 d1 0 1.3
Vs1 s1 0 0.45
Vg1 g1 0 dc 1.2 ac 1
* N = 2: segments of l = 3.875 um
X2_0 d2 g2 n2_1 0 sky130_fd_pr__nfet_01v8 w=19.4 l=3.875 nf=1
X2_1 n2_1 g2 s2 0 sky130_fd_pr__nfet_01v8 w=19.4 l=3.875 nf=1
Vd2 d2 0 1.3
Vs2 s2 0 0.45
Vg2 g2 0 dc 1.2 ac 1
* N = 4: segments of l = 1.9375 um
X4_0 d4 g4 n4_1 0 sky130_fd_pr__nfet_01v8 w=19.4 l=1.9375 nf=1
X4_1 n4_1 g4 n4_2 0 sky130_fd_pr__nfet_01v8 w=19.4 l=1.9375 nf=1
X4_2 n4_2 g4 n4_3 0 sky130_fd_pr__nfet_01v8 w=19.4 l=1.9375 nf=1
X4_3 n4_3 g4 s4 0 sky130_fd_pr__nfet_01v8 w=19.4 l=1.9375 nf=1
Vd4 d4 0 1.3
Vs4 s4 0 0.45
Vg4 g4 0 dc 1.2 ac 1
* N = 8: segments of l = 0.96875 um
X8_0 d8 g8 n8_1 0 sky130_fd_pr__nfet_01v8 w=19.4 l=0.96875 nf=1
X8_1 n8_1 g8 n8_2 0 sky130_fd_pr__nfet_01v8 w=19.4 l=0.96875 nf=1
X8_2 n8_2 g8 n8_3 0 sky130_fd_pr__nfet_01v8 w=19.4 l=0.96875 nf=1
X8_3 n8_3 g8 n8_4 0 sky130_fd_pr__nfet_01v8 w=19.4 l=0.96875 nf=1
X8_4 n8_4 g8 n8_5 0 sky130_fd_pr__nfet_01v8 w=19.4 l=0.96875 nf=1
X8_5 n8_5 g8 n8_6 0 sky130_fd_pr__nfet_01v8 w=19.4 l=0.96875 nf=1
X8_6 n8_6 g8 n8_7 0 sky130_fd_pr__nfet_01v8 w=19.4 l=0.96875 nf=1
X8_7 n8_7 g8 s8 0 sky130_fd_pr__nfet_01v8 w=19.4 l=0.96875 nf=1
Vd8 d8 0 1.3
Vs8 s8 0 0.45
Vg8 g8 0 dc 1.2 ac 1
.control
set noaskquit
dc vg1 0.5 1.6 1m
let gm1 = deriv(-i(vd1))
meas dc vg1_set when gm1=100u
set vg1_v = $&vg1_set
dc vg2 0.5 1.6 1m
let gm2 = deriv(-i(vd2))
meas dc vg2_set when gm2=100u
set vg2_v = $&vg2_set
dc vg4 0.5 1.6 1m
let gm4 = deriv(-i(vd4))
meas dc vg4_set when gm4=100u
set vg4_v = $&vg4_set
dc vg8 0.5 1.6 1m
let gm8 = deriv(-i(vd8))
meas dc vg8_set when gm8=100u
set vg8_v = $&vg8_set
alter vg1 dc = $vg1_v
alter vg2 dc = $vg2_v
alter vg4 dc = $vg4_v
alter vg8 dc = $vg8_v
op
let id_ua = -i(vd1)*1e6
let vgs = v(g1) - 0.45
echo "n1: segments = 1  l_seg_um = 7.75  vgs = $&vgs  id_ua = $&id_ua"
let id_ua = -i(vd2)*1e6
let vgs = v(g2) - 0.45
echo "n2: segments = 2  l_seg_um = 3.875  vgs = $&vgs  id_ua = $&id_ua"
let id_ua = -i(vd4)*1e6
let vgs = v(g4) - 0.45
echo "n4: segments = 4  l_seg_um = 1.9375  vgs = $&vgs  id_ua = $&id_ua"
let id_ua = -i(vd8)*1e6
let vgs = v(g8) - 0.45
echo "n8: segments = 8  l_seg_um = 0.96875  vgs = $&vgs  id_ua = $&id_ua"
ac lin 4 10e6 40e6
let y21 = -i(vd1)
let ph = 180/pi*cph(y21)
let mg = mag(y21)/mag(y21[0])
let p10 = ph[0]
let p20 = ph[1]
let p40 = ph[3]
let m40 = mg[3]
let t40 = -tan(p40*pi/180)/(2*pi*40e6)*1e9
echo "n1: y21_phase_10mhz_deg = $&p10  y21_phase_20mhz_deg = $&p20  y21_phase_40mhz_deg = $&p40  tau_40mhz_ns = $&t40  y21_mag_40mhz_over_10mhz = $&m40"
let y21 = -i(vd2)
let ph = 180/pi*cph(y21)
let mg = mag(y21)/mag(y21[0])
let p10 = ph[0]
let p20 = ph[1]
let p40 = ph[3]
let m40 = mg[3]
let t40 = -tan(p40*pi/180)/(2*pi*40e6)*1e9
echo "n2: y21_phase_10mhz_deg = $&p10  y21_phase_20mhz_deg = $&p20  y21_phase_40mhz_deg = $&p40  tau_40mhz_ns = $&t40  y21_mag_40mhz_over_10mhz = $&m40"
let y21 = -i(vd4)
let ph = 180/pi*cph(y21)
let mg = mag(y21)/mag(y21[0])
let p10 = ph[0]
let p20 = ph[1]
let p40 = ph[3]
let m40 = mg[3]
let t40 = -tan(p40*pi/180)/(2*pi*40e6)*1e9
echo "n4: y21_phase_10mhz_deg = $&p10  y21_phase_20mhz_deg = $&p20  y21_phase_40mhz_deg = $&p40  tau_40mhz_ns = $&t40  y21_mag_40mhz_over_10mhz = $&m40"
let y21 = -i(vd8)
let ph = 180/pi*cph(y21)
let mg = mag(y21)/mag(y21[0])
let p10 = ph[0]
let p20 = ph[1]
let p40 = ph[3]
let m40 = mg[3]
let t40 = -tan(p40*pi/180)/(2*pi*40e6)*1e9
echo "n8: y21_phase_10mhz_deg = $&p10  y21_phase_20mhz_deg = $&p20  y21_phase_40mhz_deg = $&p40  tau_40mhz_ns = $&t40  y21_mag_40mhz_over_10mhz = $&m40"
.endc
.end
