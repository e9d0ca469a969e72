* cm_mirror_p (ratios 1:1:3, units 2:2:6): output current ratio errors at equal drain voltage
* The reference is diode-connected and draws IREF = 10 uA (fdota's bias current); each
* output's drain is held at the reference's gate voltage by an ideal VCVS (one VSD for all).
* ratio_err_pct_k = 100 * (I_k / (ratio_k * IREF) - 1), ratio_k = 1 and 3.
Xm g d1 d2 g vdd vdd cm_mirror_p
Iref g 0 10u
Vdd vdd 0 {vdd}
E1 d1x 0 g 0 1
Vs1 d1 d1x 0
E2 d2x 0 g 0 1
Vs2 d2 d2x 0
.control
op
let i1_ua = i(vs1) * 1e6
let i2_ua = i(vs2) * 1e6
let ratio_err_pct_1 = 100 * (i1_ua / (1 * 10) - 1)
let ratio_err_pct_2 = 100 * (i2_ua / (3 * 10) - 1)
let vsg_mv = (v(vdd) - v(g)) * 1000
print ratio_err_pct_1
print ratio_err_pct_2
print i1_ua
print i2_ua
print vsg_mv
.endc
.end
