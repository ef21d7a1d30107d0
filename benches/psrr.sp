Docara supply rejection: 1 MHz ripple on vdd, differential output read at the falling clk edges
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl_tie.spice
vgainvalue gainvalue 0 {gain}
.param reset_release=100n

* 20 mV ripple on the supply
.param ripple=20m
vsupply vdd 0 dc {vdd} sin({vdd} {ripple} 1meg)

* zero input at 0.9 V common mode, clock from a clean driver
vsrcp srcp 0 0.9
vsrcn srcn 0 0.9
vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

.param cmfb_settled=0.7
.ic v(xdut.vcm)=0.9 v(xdut.ap)=0.5 v(xdut.an)=0.5 v(xdut.cmfb)={cmfb_settled} v(outp)=0.9 v(outn)=0.9
+ v(xdut.xnetwork.c3p)=0.5 v(xdut.xnetwork.c3n)=0.5 v(xdut.xnetwork.c2p)=0.9 v(xdut.xnetwork.c2n)=0.9

.control
set num_threads=1

* CMFB preset from vbp, as in the accuracy bench
op
let vbp_op = v(xdut.vbp)
let gain_op = v(gainvalue)
set gain_set = $&gain_op
alterparam cmfb_settled = $&vbp_op
reset
save v(vdd) v(outp) v(outn)
* the time step follows the truncation error, up to 1 ns between the clock edges
tran 100n 3u 0 1n

* one point a falling clk edge; points 11 to 30 span two ripple periods once the ripple has run a cycle
linearize v(vdd) v(outp) v(outn)
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn))/2
let phase = 2*pi*1e6*time
let cosine = cos(phase)
let sine = sin(phase)
let supply_re = 2*mean(v(vdd)[11,30]*cosine[11,30])
let supply_im = 2*mean(v(vdd)[11,30]*sine[11,30])
let out_re = 2*mean(vdiff[11,30]*cosine[11,30])
let out_im = 2*mean(vdiff[11,30]*sine[11,30])
let supply_ripple = sqrt(supply_re^2 + supply_im^2)
let out_ripple = sqrt(out_re^2 + out_im^2)
let common_mean = mean(vcommon[11,30])

* no figure without a supply ripple, an output, or a working stage
let usable = (supply_ripple gt 1m) * (out_ripple gt 0) * (abs(common_mean - 0.9) lt 0.1)
if usable
  let psrr_db = 20*log10(supply_ripple/(out_ripple/$gain_set))
  let out_ripple_uv = 1e6*out_ripple
  let supply_ripple_mv = 1e3*supply_ripple
  echo "psrr_db = $&psrr_db"
  echo "out_ripple_uv = $&out_ripple_uv"
  echo "supply_ripple_mv = $&supply_ripple_mv"
else
  echo "no supply ripple or no working stage: no rejection figure"
end
.endc
.end
