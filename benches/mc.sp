* fdota mc: input-referred offset, CMRR and PSRR at 1 kHz, one mismatch sample a run
* Each output feeds the opposite input through a 1 kohm, 1 kF low pass between two unity
* VCVS, a DC source of VICM - VCM and the input's own AC source, so the loop holds the
* operating point at DC and is open above 1 mHz.  The first VCVS keeps the low pass off the
* output, whose gain at 1 kHz fell from about 42000 to 1000 at tt under a bare 1 kohm.  vtest
* in series with INP is 0 here; a test sets it to give the deck a known offset.  At DC the
* outputs settle where vout = vos A / (1 + A), so vos is v(outp) - v(outn), the source in
* series with INP that would null the sample, in mV.  The AC runs at 1 kHz read the
* differential output for a differential input (adm), a common-mode input (acm) and VDD
* (aps), each per volt, and cmrr_1khz = adm / acm and psrr_1khz = adm / aps in dB, both
* against the differential output as the limits file defines them.  psrr_se_1khz takes the
* worse of outp and outn alone for the reader.  vos is the offset of the largest magnitude
* over the three VICM of benches/conditions.spice, cmrr_1khz and psrr_1khz the least, each
* VICM's own beside it.  A sample whose differential gain at 1 kHz is under 10 has no loop
* to judge and prints nothing.
* The first op starts from the nodesets below, the bias point of one ff_hot sample with the
* tail 0.63 V under VICM.  From all nodes at 0 V some samples failed gmin and source stepping
* and ngspice fell back to a transient start that the bench's slow elements leave far from DC
* (ff_hot sample 4 of signoff sim mc read -988 mV at VICM 1.3 V so).  Every later solve starts
* from the sample's own first bias point, since from the ff_hot point most solves at the tt,
* ss and cold corners went through gmin stepping (12 a sample at tt, tt_cold and ss_cold, 9
* and 8 on average at ss_hot and ff_cold, in the mc runs of the CI run on commit 97b34bd).
* At a true DC point each low pass carries no current, so a sample where either filter's
* output lies more than 1 uV from its output prints nothing.  Each VICM takes
* one reset and three ac runs, which read their DC point from the operating point that
* keepopinfo keeps.  The ac runs set their sources by alter, since the sources carry no DC
* and each reset reloads the kit's models.
* The first op runs at reltol 1e-6, since at the default 1e-3 Newton stopped up to 0.09 mV
* short in vos (ff_hot sample 3), and at 1e-8 ss_hot sample 75 on the schematic failed every
* stepping and printed nothing.  The later solves start so close that Newton's first step
* passes a loose test, so they run at reltol 1e-8 and vntol 1e-10.  At 1e-6 they stood up to
* 3.4 uV off a run at reltol 1e-9 (ss_hot sample 249 on the schematic), and at the tight
* setting within 1 nV of such a run in the three samples so compared (ss_hot sample 249,
* tt_hot samples 122 and 272).
.include $ROOT/benches/conditions.spice
.param vicm=vicm1 vtest=0
Xdut inp inn outp outn vcm ibias vdd 0 fdota
Vdd vdd 0 dc {vdd} ac 0
Iref vdd ibias {ibias}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm {rvcm}
Cloadp outp 0 {cl}
Cloadn outn 0 {cl}
* DC feedback, open above 1 mHz
Ebufp bufp 0 outp 0 1
Ebufn bufn 0 outn 0 1
Rslowp bufp slowp 1k
Cslowp slowp 0 1k
Rslown bufn slown 1k
Cslown slown 0 1k
Esensep sensep 0 slowp 0 1
Esensen sensen 0 slown 0 1
Vshiftp shiftp sensep {vicm - vcm}
Vshiftn shiftn sensen {vicm - vcm + vtest}
* AC drive in series
Vacp inp shiftn dc 0 ac 0
Vacn inn shiftp dc 0 ac 0
* start of each op, first the bias point of one ff_hot sample
.param ns_drop=0.63 ns_fold_p=1.15 ns_fold_n=1.15 ns_x1_p=0.76 ns_x1_n=0.76 ns_sink_p=0.62
+ ns_sink_n=0.62 ns_pbias=0.75 ns_pcasc=0.73 ns_ncasc=1.47 ns_cm_tail=1.03 ns_cm_ctrl=0.64
+ ns_cm_load=0.65 ns_cm_ref=0.60 ns_cm_sense=0.61
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vicm} v(inn)={vicm} v(xdut.tail)={vicm - ns_drop}
+ v(xdut.fold_p)={ns_fold_p} v(xdut.fold_n)={ns_fold_n} v(xdut.x1_p)={ns_x1_p}
+ v(xdut.x1_n)={ns_x1_n} v(xdut.sink_p)={ns_sink_p} v(xdut.sink_n)={ns_sink_n}
+ v(xdut.pbias)={ns_pbias} v(xdut.pcasc)={ns_pcasc} v(xdut.ncasc)={ns_ncasc}
+ v(xdut.cm_tail)={ns_cm_tail} v(xdut.cm_ctrl)={ns_cm_ctrl} v(xdut.cm_load)={ns_cm_load}
+ v(xdut.cm_ref)={ns_cm_ref} v(xdut.cm_sense)={ns_cm_sense}
.option reltol=1e-8 vntol=1e-10 keepopinfo
.control
setplot const
let vos_all = vector(3)
let adm_all = vector(3)
let cmrr_all = vector(3)
let psrr_all = vector(3)
let psse_all = vector(3)
let lv_all = vector(3)
* bias point at the first VICM, at reltol 1e-6
option reltol=1e-6 vntol=1e-6
op
let drop = (v(inp) + v(inn)) / 2 - v(xdut.tail)
alterparam ns_drop = $&drop
foreach node fold_p fold_n x1_p x1_n sink_p sink_n pbias pcasc ncasc cm_tail cm_ctrl cm_load cm_ref cm_sense
  let bias = v(xdut.$node)
  alterparam ns_$node = $&bias
end
foreach k 1 2 3
  setplot const
  let idx = $k - 1
  alterparam vicm = vicm$k
  reset
  * differential input
  alter vacp acmag = 0.5
  alter vacn acmag = -0.5
  ac lin 1 1k 1k
  let adm_all[idx] = mag(v(outp) - v(outn))
  * DC point of that run
  setplot previous
  let lvp = abs(v(outp) - v(slowp))
  let lvn = abs(v(outn) - v(slown))
  let lv_all[idx] = lvp
  if lvn > lvp
    let lv_all[idx] = lvn
  end
  let vos_all[idx] = (v(outp) - v(outn)) * 1000
  * common-mode input
  alter vacp acmag = 1
  alter vacn acmag = 1
  ac lin 1 1k 1k
  let acm = mag(v(outp) - v(outn))
  let cmrr_all[idx] = db(adm_all[idx] / (acm + 1e-30))
  * supply
  alter vacp acmag = 0
  alter vacn acmag = 0
  alter vdd acmag = 1
  ac lin 1 1k 1k
  let aps = mag(v(outp) - v(outn))
  let apse = mag(v(outp))
  if mag(v(outn)) > apse
    let apse = mag(v(outn))
  end
  let psrr_all[idx] = db(adm_all[idx] / (aps + 1e-30))
  let psse_all[idx] = db(adm_all[idx] / (apse + 1e-30))
end
setplot const
if vecmax(lv_all) > 1e-6
  echo "mc: no DC operating point at some VICM (a low pass lies over 1 uV from its output), no figure printed"
else
if vecmin(adm_all) < 10
  echo "mc: differential gain at 1 kHz under 10 at some VICM, no figure printed"
else
  * the signed offset of the largest magnitude
  let vos = vos_all[0]
  if abs(vos_all[1]) > abs(vos)
    let vos = vos_all[1]
  end
  if abs(vos_all[2]) > abs(vos)
    let vos = vos_all[2]
  end
  print vos
  let cmrr_1khz = vecmin(cmrr_all)
  print cmrr_1khz
  let psrr_1khz = vecmin(psrr_all)
  print psrr_1khz
  let psrr_se_1khz = vecmin(psse_all)
  print psrr_se_1khz
  let adm_1khz = vecmin(adm_all)
  print adm_1khz
  let vos_vicm1 = vos_all[0]
  let vos_vicm2 = vos_all[1]
  let vos_vicm3 = vos_all[2]
  print vos_vicm1 vos_vicm2 vos_vicm3
  let cmrr_1khz_vicm1 = cmrr_all[0]
  let cmrr_1khz_vicm2 = cmrr_all[1]
  let cmrr_1khz_vicm3 = cmrr_all[2]
  print cmrr_1khz_vicm1 cmrr_1khz_vicm2 cmrr_1khz_vicm3
  let psrr_1khz_vicm1 = psrr_all[0]
  let psrr_1khz_vicm2 = psrr_all[1]
  let psrr_1khz_vicm3 = psrr_all[2]
  print psrr_1khz_vicm1 psrr_1khz_vicm2 psrr_1khz_vicm3
end
end
.endc
.end
