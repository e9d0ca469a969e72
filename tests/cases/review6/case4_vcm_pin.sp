* review6 case 4: DC current of the VCM pin and what a source resistance does to ocm_error (ideal-element sketch;
* Ohm's law, no kit device, so no process corner applies; 27 C).  CMFB as first drafted:
* reference divider VCM pin -> nref -> VDD and sense divider outputs -> nsns -> VDD, equal ratios (200 kOhm
* total each, the case's figure), an ideal error amplifier (gain 1e5) setting the output common mode ocm.
* Outputs held 1.0 V apart (the ocm_error row of signoff/fdota.limits.toml).  ocm_error = ocm - 0.9 V (VCM source).
* i_pin_ua: DC current out of the VCM pin into the reference source.
*   a: divider fed from the pin (as first drafted)      b: divider fed through a unity buffer (the case's fix)
Vdd vdd 0 1.8
* a
Vvcma srca 0 0.9
Rsrca srca vcma 10k
Rr1a vcma nrefa 100k
Rr2a nrefa vdd 100k
Rspa outpa nsnsa 200k
Rsna outna nsnsa 200k
Rs2a nsnsa vdd 100k
Eeaa ocma 0 nrefa nsnsa 1e5
Vdpa outpa ocma 0.5
Vdna ocma outna 0.5
* b: same with a buffer between the pin and the reference divider
Vvcmb srcb 0 0.9
Rsrcb srcb vcmb 10k
Ebuf vcmbuf 0 vcmb 0 1
Rr1b vcmbuf nrefb 100k
Rr2b nrefb vdd 100k
Rspb outpb nsnsb 200k
Rsnb outnb nsnsb 200k
Rs2b nsnsb vdd 100k
Eeab ocmb 0 nrefb nsnsb 1e5
Vdpb outpb ocmb 0.5
Vdnb ocmb outnb 0.5
.control
set noaskquit
* source resistance of the VCM reference: 1 Ohm (a stiff source) to 100 kOhm
foreach rs 1 1k 4.7k 10k 47k 100k
  alter rsrca = $rs
  alter rsrcb = $rs
  op
  let i_pin_ua_a = i(vvcma)*1e6
  let i_pin_ua_b = i(vvcmb)*1e6
  let ocm_error_mv_a = (v(ocma) - 0.9)*1000
  let ocm_error_mv_b = (v(ocmb) - 0.9)*1000
  echo "rs = $rs  i_pin_ua_a = $&i_pin_ua_a  ocm_error_mv_a = $&ocm_error_mv_a  i_pin_ua_b = $&i_pin_ua_b  ocm_error_mv_b = $&ocm_error_mv_b"
end
* largest source resistance that keeps |ocm_error| <= 20 mV with the whole row budget spent on it (divider a)
alter rsrca = 1
op
let rs_max_kohm = 20e-3/i(vvcma)/1e3
echo "rs_max_kohm_a = $&rs_max_kohm"
.endc
.end
