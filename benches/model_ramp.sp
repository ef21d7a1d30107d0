Docara model comparison: 16-level ramp on the whole stage, a new level every cycle
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl_tie.spice
vsupply vdd 0 {vdd}
.param reset_release=100n

* model_ramp.inc holds the input sources, written by the model bench from the
* same level table that drives the model
.include model_ramp.inc

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

* settled charges for the first level (-0.5 V differential out)
.param cmfb_settled=0.7
.ic v(xdut.vcm)=0.9 v(xdut.ap)=0.5 v(xdut.an)=0.5 v(xdut.cmfb)={cmfb_settled} v(outp)=0.65 v(outn)=1.15
+ v(xdut.xnetwork.c3p)=0.5 v(xdut.xnetwork.c3n)=0.5 v(xdut.xnetwork.c2p)=0.9 v(xdut.xnetwork.c2n)=0.9

.control
set num_threads=1

* CMFB preset from vbp, as in the other transient benches
op
let vbp_op = v(xdut.vbp)
alterparam cmfb_settled = $&vbp_op
reset
save v(outp) v(outn)
tran 0.2n 1901n

* every falling clk edge from the fourth cycle of the first level on
let vdiff = v(outp) - v(outn)
meas tran stage00 find vdiff at=400n
meas tran stage01 find vdiff at=500n
meas tran stage02 find vdiff at=600n
meas tran stage03 find vdiff at=700n
meas tran stage04 find vdiff at=800n
meas tran stage05 find vdiff at=900n
meas tran stage06 find vdiff at=1000n
meas tran stage07 find vdiff at=1100n
meas tran stage08 find vdiff at=1200n
meas tran stage09 find vdiff at=1300n
meas tran stage10 find vdiff at=1400n
meas tran stage11 find vdiff at=1500n
meas tran stage12 find vdiff at=1600n
meas tran stage13 find vdiff at=1700n
meas tran stage14 find vdiff at=1800n
meas tran stage15 find vdiff at=1900n
.endc
.end
