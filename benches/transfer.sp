Docara transfer: 16-level staircase, each level held four cycles
.include benches/stage.inc
vsupply vdd 0 {vdd}

* staircase over the 0.25 Vpp differential input, 0.9 V common mode
* level i goes in during the evaluation phase before its first sampling phase
.func lvl(i) {-0.125 + i*0.25/15}
vsrcp srcp 0 pwl(0 {0.9+lvl(0)/2}
+ 560n {0.9+lvl(0)/2} 561n {0.9+lvl(1)/2}
+ 960n {0.9+lvl(1)/2} 961n {0.9+lvl(2)/2}
+ 1360n {0.9+lvl(2)/2} 1361n {0.9+lvl(3)/2}
+ 1760n {0.9+lvl(3)/2} 1761n {0.9+lvl(4)/2}
+ 2160n {0.9+lvl(4)/2} 2161n {0.9+lvl(5)/2}
+ 2560n {0.9+lvl(5)/2} 2561n {0.9+lvl(6)/2}
+ 2960n {0.9+lvl(6)/2} 2961n {0.9+lvl(7)/2}
+ 3360n {0.9+lvl(7)/2} 3361n {0.9+lvl(8)/2}
+ 3760n {0.9+lvl(8)/2} 3761n {0.9+lvl(9)/2}
+ 4160n {0.9+lvl(9)/2} 4161n {0.9+lvl(10)/2}
+ 4560n {0.9+lvl(10)/2} 4561n {0.9+lvl(11)/2}
+ 4960n {0.9+lvl(11)/2} 4961n {0.9+lvl(12)/2}
+ 5360n {0.9+lvl(12)/2} 5361n {0.9+lvl(13)/2}
+ 5760n {0.9+lvl(13)/2} 5761n {0.9+lvl(14)/2}
+ 6160n {0.9+lvl(14)/2} 6161n {0.9+lvl(15)/2}
+ )
vsrcn srcn 0 pwl(0 {0.9-lvl(0)/2}
+ 560n {0.9-lvl(0)/2} 561n {0.9-lvl(1)/2}
+ 960n {0.9-lvl(1)/2} 961n {0.9-lvl(2)/2}
+ 1360n {0.9-lvl(2)/2} 1361n {0.9-lvl(3)/2}
+ 1760n {0.9-lvl(3)/2} 1761n {0.9-lvl(4)/2}
+ 2160n {0.9-lvl(4)/2} 2161n {0.9-lvl(5)/2}
+ 2560n {0.9-lvl(5)/2} 2561n {0.9-lvl(6)/2}
+ 2960n {0.9-lvl(6)/2} 2961n {0.9-lvl(7)/2}
+ 3360n {0.9-lvl(7)/2} 3361n {0.9-lvl(8)/2}
+ 3760n {0.9-lvl(8)/2} 3761n {0.9-lvl(9)/2}
+ 4160n {0.9-lvl(9)/2} 4161n {0.9-lvl(10)/2}
+ 4560n {0.9-lvl(10)/2} 4561n {0.9-lvl(11)/2}
+ 4960n {0.9-lvl(11)/2} 4961n {0.9-lvl(12)/2}
+ 5360n {0.9-lvl(12)/2} 5361n {0.9-lvl(13)/2}
+ 5760n {0.9-lvl(13)/2} 5761n {0.9-lvl(14)/2}
+ 6160n {0.9-lvl(14)/2} 6161n {0.9-lvl(15)/2}
+ )

* clock low is sampling, high is evaluation; the converter samples on the falling edge
vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

* settled charges for the first level (-0.5 V differential out)
.param cmfb_settled=0.7
.ic v(xdut.ap)=0.5 v(xdut.an)=0.5 v(xdut.cmfb)={cmfb_settled} v(outp)=0.65 v(outn)=1.15
+ v(xdut.xnetwork.c3p)=0.5 v(xdut.xnetwork.c3n)=0.5 v(xdut.xnetwork.c2p)=0.9 v(xdut.xnetwork.c2n)=0.9

.control
set num_threads=1

* The CMFB node settles within about 15 mV of vbp, because the output sources run
* at the bias unit's current density. The CMFB's own reference is no preset: it
* follows the first stage, which a free or preset operating point can leave at a
* rail under mismatch.
op
let vbp_op = v(xdut.vbp)
alterparam cmfb_settled = $&vbp_op
reset
save v(outp) v(outn) v(vdd) i(vsupply)
tran 0.2n 6601n
let vdiff = v(outp) - v(outn)

* each level read at the clock edge that closes its fourth evaluation phase
meas tran vout00 find vdiff at=600n
meas tran vout01 find vdiff at=1000n
meas tran vout02 find vdiff at=1400n
meas tran vout03 find vdiff at=1800n
meas tran vout04 find vdiff at=2200n
meas tran vout05 find vdiff at=2600n
meas tran vout06 find vdiff at=3000n
meas tran vout07 find vdiff at=3400n
meas tran vout08 find vdiff at=3800n
meas tran vout09 find vdiff at=4200n
meas tran vout10 find vdiff at=4600n
meas tran vout11 find vdiff at=5000n
meas tran vout12 find vdiff at=5400n
meas tran vout13 find vdiff at=5800n
meas tran vout14 find vdiff at=6200n
meas tran vout15 find vdiff at=6600n
compose vout values vout00 vout01 vout02 vout03 vout04 vout05 vout06 vout07
+ vout08 vout09 vout10 vout11 vout12 vout13 vout14 vout15

* least-squares gain against the ideal source levels
let vin = -0.125 + vector(16)*0.25/15
let dx = vin - mean(vin)
let dy = vout - mean(vout)
let gain = mean(dx*dy)/mean(dx*dx)
let gain_err_pct = 100*(gain/4 - 1)
let fit_residual = vout - mean(vout) - gain*dx
let linearity_mv = 1000*vecmax(abs(fit_residual))
echo "gain_err_pct = $&gain_err_pct"
echo "linearity_mv = $&linearity_mv"

* supply power over the staircase, clock generator and bias included
meas tran isupply avg i(vsupply) from=200n to=6600n
meas tran vsupply_avg avg v(vdd) from=200n to=6600n
* a supply that delivers nothing means the stage is missing, so no figure
if isupply lt 0
  let power_mw = -1000*isupply*vsupply_avg
  echo "power_mw = $&power_mw"
end

* levels for the datasheet plot, in a plot of their own with vin as the scale
set tran_plot = $curplot
setplot new
let vin = {$tran_plot}.vin
let vout = {$tran_plot}.vout
setscale vin
set wr_singlescale
set wr_vecnames
wrdata transfer_levels.dat vout
setplot $tran_plot
.endc
.end
