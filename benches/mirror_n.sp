* cm_mirror_n (ratios 1:2:4, units 1:2:4): output current ratio errors at equal drain voltage
* The reference is diode-connected and fed IREF = 10 uA (fdota's bias current); each
* output's drain is held at the reference's VGS by an ideal VCVS, so every device sees one VDS.
* ratio_err_pct_k = 100 * (I_k / (ratio_k * IREF) - 1), ratio_k = 2 and 4 (the cell's units).
Xm g d1 d2 g 0 0 cm_mirror_n
Iref vdd g 10u
Vdd vdd 0 {vdd}
E1 d1x 0 g 0 1
Vs1 d1x d1 0
E2 d2x 0 g 0 1
Vs2 d2x d2 0
.control
op
let i1_ua = i(vs1) * 1e6
let i2_ua = i(vs2) * 1e6
let ratio_err_pct_1 = 100 * (i1_ua / (2 * 10) - 1)
let ratio_err_pct_2 = 100 * (i2_ua / (4 * 10) - 1)
let vgs_mv = v(g) * 1000
print ratio_err_pct_1
print ratio_err_pct_2
print i1_ua
print i2_ua
print vgs_mv
.endc
.end
