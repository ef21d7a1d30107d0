Docara overload: one input at a rail for five cycles, then an in-range level
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl.spice

* KLU ran these whole-stage decks in a half to four fifths of the sparse solver's time,
* most where the select logic's gate netlist is in (design notes, Benches)
.option klu
vsupply vdd 0 {vdd}
.param reset_release=100n

* cycle c samples what is applied at 100(c-1)+60 ns and is read at 100(c+1) ns
*   cycles  0-2   minus half scale
*   cycles  3-7   inp at vdd                  (five overloaded samples)
*   cycles  8-15  minus half scale            second after release at 1000 ns, settled at 1600 ns
*   cycles 16-20  inp at vss
*   cycles 21-27  plus half scale             second after release at 2300 ns, settled at 2800 ns
* Each release goes to the level of the other sign, so the output travels the furthest.
vsrcp srcp 0 pwl(0 0.86875 260n 0.86875 261n {vdd} 760n {vdd} 761n 0.86875
+ 1560n 0.86875 1561n 0 2060n 0 2061n 0.93125)
vsrcn srcn 0 pwl(0 0.93125 1560n 0.93125 1561n 0.86875)

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

.param cmfb_settled=0.7
.ic v(xdut.vcm)=0.9 v(xdut.ap)=0.5 v(xdut.an)=0.5 v(xdut.cmfb)={cmfb_settled} v(outp)=0.775 v(outn)=1.025
+ v(xdut.xnetwork.c3p)=0.5 v(xdut.xnetwork.c3n)=0.5 v(xdut.xnetwork.c2p)=0.9 v(xdut.xnetwork.c2n)=0.9

.control
set num_threads=1

* CMFB preset from vbp, as in the accuracy bench
op
let vbp_op = v(xdut.vbp)
alterparam cmfb_settled = $&vbp_op
reset
save v(outp) v(outn)
tran 0.2n 2801n
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn))/2

meas tran ovh_second find vdiff at=1000n
meas tran ovh_settled find vdiff at=1600n
meas tran ovh_common find vcommon at=1000n
meas tran ovh_third find vdiff at=1100n
meas tran ovl_second find vdiff at=2300n
meas tran ovl_third find vdiff at=2400n
meas tran ovl_settled find vdiff at=2800n
meas tran ovl_common find vcommon at=2300n

* second sample after each release, in percent of 1 V and in mV of common mode
let high_err_pct = 100*(ovh_second - ovh_settled)
let low_err_pct = 100*(ovl_second - ovl_settled)
let high_cm_mv = 1000*(ovh_common - 0.9)
let low_cm_mv = 1000*(ovl_common - 0.9)
echo "overload_high_err_pct = $&high_err_pct"
echo "overload_low_err_pct = $&low_err_pct"
echo "overload_high_cm_mv = $&high_cm_mv"
echo "overload_low_cm_mv = $&low_cm_mv"

* the worse of the two cases, sign kept
let err_pick = abs(low_err_pct) gt abs(high_err_pct)
let cm_pick = abs(low_cm_mv) gt abs(high_cm_mv)
let overload_err_pct = high_err_pct + err_pick*(low_err_pct - high_err_pct)
let overload_cm_mv = high_cm_mv + cm_pick*(low_cm_mv - high_cm_mv)
echo "overload_err_pct = $&overload_err_pct"
echo "overload_cm_mv = $&overload_cm_mv"

* third sample, printed only
let high_third_pct = 100*(ovh_third - ovh_settled)
let low_third_pct = 100*(ovl_third - ovl_settled)
let third_pick = abs(low_third_pct) gt abs(high_third_pct)
let overload_third_err_pct = high_third_pct + third_pick*(low_third_pct - high_third_pct)
echo "overload_third_err_pct = $&overload_third_err_pct"
.endc
.end
