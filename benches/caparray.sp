* cm_caparray (2 x 8 units of cap_mim_m3_1): extracted capacitance of A and of B, and their mismatch
* C = |I| / (2 pi f) at f = 1 MHz: 1 V of AC on one capacitor's top plate, every other pin at
* 0 V (AC ground), I read in the 0 V source on the same capacitor's bottom plate, so only the
* capacitance between those two plates counts, not a plate's capacitance to the substrate (VSS)
* or to the other capacitor.  A first (TA driven), then B (TB driven).  1 MHz: the extracted
* netlist holds capacitors only ("c"), so the figure is the same at any frequency.
* c_mismatch_pct = 100 * (C_A - C_B) / ((C_A + C_B) / 2).
Xc ta ba tb bb 0 cm_caparray
Vta ta 0 dc 0 ac 1
Vba ba 0 dc 0
Vtb tb 0 dc 0 ac 0
Vbb bb 0 dc 0
.control
ac lin 1 1meg 1meg
let c_a_ff = mag(i(vba)) / (2 * pi * 1e6) * 1e15
set plot_a = $curplot
alter vta acmag = 0
alter vtb acmag = 1
ac lin 1 1meg 1meg
let c_b_ff = mag(i(vbb)) / (2 * pi * 1e6) * 1e15
let c_a_ff = {$plot_a}.c_a_ff
let c_mismatch_pct = 100 * (c_a_ff - c_b_ff) / ((c_a_ff + c_b_ff) / 2)
print c_a_ff
print c_b_ff
print c_mismatch_pct
.endc
.end
