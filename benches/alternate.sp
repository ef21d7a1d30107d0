Docara alternating full scale: gain when each result follows the opposite one, and the overload reset
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl_tie.spice
vsupply vdd 0 {vdd}
.param reset_release=100n

* cycle c samples what is applied at 100(c-1)+60 ns and is read at 100(c+1) ns
*   cycles 0-2    zero
*   cycles 3-10   minus and plus full scale in turn, so each sample from cycle 4 on
*                 starts from the opposite result; pairs (5,6), (7,8) and (9,10)
* full scale is 1 Vpp differential over the gain
.param full=0.5/gain
.param low={0.9-full/2} high={0.9+full/2}
vsrcp srcp 0 pwl(0 0.9 260n 0.9 261n {low} 360n {low} 361n {high} 460n {high} 461n {low}
+ 560n {low} 561n {high} 660n {high} 661n {low} 760n {low} 761n {high} 860n {high} 861n {low}
+ 960n {low} 961n {high})
vsrcn srcn 0 pwl(0 0.9 260n 0.9 261n {high} 360n {high} 361n {low} 460n {low} 461n {high}
+ 560n {high} 561n {low} 660n {low} 661n {high} 760n {high} 761n {low} 860n {low} 861n {high}
+ 960n {high} 961n {low})

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

.param cmfb_settled=0.7
.ic v(xdut.vcm)=0.9 v(xdut.ap)=0.5 v(xdut.an)=0.5 v(xdut.cmfb)={cmfb_settled} v(outp)=0.9 v(outn)=0.9
+ v(xdut.xnetwork.c3p)=0.5 v(xdut.xnetwork.c3n)=0.5 v(xdut.xnetwork.c2p)=0.9 v(xdut.xnetwork.c2n)=0.9

.control
set num_threads=1

* CMFB preset from vbp, as in the accuracy bench
op
let vbp_op = v(xdut.vbp)
alterparam cmfb_settled = $&vbp_op
reset
save v(vdd) v(outp) v(outn) v(xdut.xnetwork.reset)
tran 0.2n 1101n
let vdiff = v(outp) - v(outn)

meas tran alt_neg1 find vdiff at=600n
meas tran alt_pos1 find vdiff at=700n
meas tran alt_neg2 find vdiff at=800n
meas tran alt_pos2 find vdiff at=900n
meas tran alt_neg3 find vdiff at=1000n
meas tran alt_pos3 find vdiff at=1100n

* gain of each pair against the 1 V that the full-scale step makes at every gain
let pair1_err_pct = 100*((alt_pos1 - alt_neg1) - 1)
let pair2_err_pct = 100*((alt_pos2 - alt_neg2) - 1)
let pair3_err_pct = 100*((alt_pos3 - alt_neg3) - 1)
echo "pair1_err_pct = $&pair1_err_pct"
echo "pair2_err_pct = $&pair2_err_pct"
echo "pair3_err_pct = $&pair3_err_pct"

* the worst pair, sign kept
let pick2 = abs(pair2_err_pct) gt abs(pair1_err_pct)
let worse12 = pair1_err_pct + pick2*(pair2_err_pct - pair1_err_pct)
let pick3 = abs(pair3_err_pct) gt abs(worse12)
let gain_err_pct = worse12 + pick3*(pair3_err_pct - worse12)
echo "gain_err_pct = $&gain_err_pct"

* Time that the overload reset spends above half supply, from the first refresh of
* its held flag at 100 ns (before it the flag is the operating point's) to the end.
let reset_on = v(xdut.xnetwork.reset) gt (v(vdd)/2)
meas tran reset_on_s integ reset_on from=100n to=1101n
meas tran reset_peak max v(xdut.xnetwork.reset) from=100n to=1101n
let reset_high_ns = 1e9*reset_on_s
let reset_peak_mv = 1000*reset_peak
echo "reset_high_ns = $&reset_high_ns"
echo "reset_peak_mv = $&reset_peak_mv"
.endc
.end
