* cm_casc_n: branch current match of the nfet_01v8 cascode stack (2 branches of 2 units)
* Mirror gates GM at 0.75 V, cascode gates GC at 1.3 V, both drains at 1.3 V, source at 0:
* a fixed bias that keeps both devices of a branch saturated (x1_mv printed to show it).
* branch_err_pct = 100 * (I1 - I2) / mean(I1, I2).
Xc d1 d2 x1 x2 gc gm 0 0 cm_casc_n
Vgm gm 0 0.75
Vgc gc 0 1.3
Vd1 d1 0 1.3
Vd2 d2 0 1.3
Vdd vdd 0 {vdd}
.control
op
let i1_ua = -i(vd1) * 1e6
let i2_ua = -i(vd2) * 1e6
let branch_err_pct = 100 * (i1_ua - i2_ua) / ((i1_ua + i2_ua) / 2)
let x1_mv = v(x1) * 1000
print branch_err_pct
print i1_ua
print i2_ua
print x1_mv
.endc
.end
