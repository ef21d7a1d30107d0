Docara sine: coherent 64-sample record of a full-scale 1.09375 MHz input, read at the falling clk edges
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl_tie.spice
vsupply vdd 0 {vdd}
.param reset_release=100n

* Seven periods in 64 samples at 10 MS/s, full scale (1 Vpp differential over the gain).
* The sine starts at its zero crossing at t=0, where the .ic below has the stage.
.param full=0.5/gain
vsrcp srcp 0 sin(0.9 {full/2} 1.09375meg)
vsrcn srcn 0 sin(0.9 {-full/2} 1.09375meg)

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

.param cmfb_settled=0.7
.ic v(xdut.vcm)=0.9 v(xdut.ap)=0.5 v(xdut.an)=0.5 v(xdut.cmfb)={cmfb_settled} v(outp)=0.9 v(outn)=0.9
+ v(xdut.xnetwork.c3p)=0.5 v(xdut.xnetwork.c3n)=0.5 v(xdut.xnetwork.c2p)=0.9 v(xdut.xnetwork.c2n)=0.9

.control
set num_threads=1

* CMFB preset from vbp, as in the other transient benches
op
let vbp_op = v(xdut.vbp)
alterparam cmfb_settled = $&vbp_op
reset
save v(outp) v(outn)

* 100 ns output points fall on the falling clk edges; eight cycles of warm-up, then the record
tran 100n 7201n 0 0.5n
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
set tran_plot = $curplot
setplot new
let time = {$tran_plot}.time[9,72]
let vdiff = {$tran_plot}.vdiff[9,72]
setscale time
set wr_singlescale
set wr_vecnames
wrdata sine_samples.dat vdiff
setplot $tran_plot
.endc
.end
