* cm_respair: resistance of each resistor of the matched res_high_po pair and their mismatch
* 0.1 V across each resistor (its second end and the substrate at 0); R = V / I.
* r_mismatch_pct = 100 * (R_A - R_B) / mean(R_A, R_B).
Xr a1 0 b1 0 0 cm_respair
Va a1 0 0.1
Vb b1 0 0.1
Vdd vdd 0 {vdd}
.control
op
let r_a_kohm = 0.1 / (-i(va)) / 1000
let r_b_kohm = 0.1 / (-i(vb)) / 1000
let r_mismatch_pct = 100 * (r_a_kohm - r_b_kohm) / ((r_a_kohm + r_b_kohm) / 2)
print r_a_kohm
print r_b_kohm
print r_mismatch_pct
.endc
.end
