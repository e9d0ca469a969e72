* cm_stage: branch currents of the routed differential stage, outputs held at 0.9 V
* IBIAS sinks 10 uA into the 1:2 tail mirror, INP = INN = 1.2 V.  The first op point turns
* the pfet current sources off (VBP at VDD), so each output source carries its pair branch.
* The second turns IBIAS off and holds VBP at 0.7 V, so each output source carries its current
* source.  Each op point's figures are printed before the next, which opens a new plot.
* branch_err_pct = 100 * (IP - IN) / mean, load_err_pct likewise for the current sources.
Xdut inp inn outp outn vbp ibias vdd 0 cm_stage
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vinp inp 0 1.2
Vinn inn 0 1.2
Vvbp vbp 0 {vdd}
Voutp outp 0 0.9
Voutn outn 0 0.9
.control
op
let ip_ua = -i(voutp) * 1e6
let in_ua = -i(voutn) * 1e6
let tail_ua = ip_ua + in_ua
let branch_err_pct = 100 * (ip_ua - in_ua) / (tail_ua / 2)
let vtail_mv = v(xdut.tail) * 1000
print tail_ua
print branch_err_pct
print vtail_mv
alter iref dc = 0
alter vvbp dc = 0.7
op
let lp_ua = i(voutp) * 1e6
let ln_ua = i(voutn) * 1e6
let load_err_pct = 100 * (lp_ua - ln_ua) / ((lp_ua + ln_ua) / 2)
print lp_ua
print ln_ua
print load_err_pct
.endc
.end
