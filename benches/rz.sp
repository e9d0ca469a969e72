* cm_rz: resistance of the single res_high_po resistor (Rz of fdota's Miller compensation)
* 0.1 V across it (second end and substrate at 0); R = V / I.
Xr r1 0 0 cm_rz
Vr r1 0 0.1
Vdd vdd 0 {vdd}
.control
op
let r_ohm = 0.1 / (-i(vr))
print r_ohm
.endc
.end
