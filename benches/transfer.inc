* Docara transfer testbench: staircase, clock, presets and the gain and power measures
vsupply vdd 0 {vdd}

* KLU ran these whole-stage decks in a half to four fifths of the sparse solver's time,
* most where the select logic's gate netlist is in (design notes, Benches)
.option klu

vgainvalue gainvalue 0 {gain}
.param reset_release=100n

* staircase over the full-scale input (1 Vpp differential over the gain), 0.9 V common mode
* Level i goes in during an evaluation phase and is read at the second falling clk edge
* after it. The first level is held until the select logic has taken the pins' setting
* (at the sixth falling edge after reset) and kept it for four cycles.
.func lvl(i) {(-0.5 + i/15)/gain}
vsrcp srcp 0 pwl(0 {0.9+lvl(0)/2}
+ 1060n {0.9+lvl(0)/2} 1061n {0.9+lvl(1)/2}
+ 1260n {0.9+lvl(1)/2} 1261n {0.9+lvl(2)/2}
+ 1460n {0.9+lvl(2)/2} 1461n {0.9+lvl(3)/2}
+ 1660n {0.9+lvl(3)/2} 1661n {0.9+lvl(4)/2}
+ 1860n {0.9+lvl(4)/2} 1861n {0.9+lvl(5)/2}
+ 2060n {0.9+lvl(5)/2} 2061n {0.9+lvl(6)/2}
+ 2260n {0.9+lvl(6)/2} 2261n {0.9+lvl(7)/2}
+ 2460n {0.9+lvl(7)/2} 2461n {0.9+lvl(8)/2}
+ 2660n {0.9+lvl(8)/2} 2661n {0.9+lvl(9)/2}
+ 2860n {0.9+lvl(9)/2} 2861n {0.9+lvl(10)/2}
+ 3060n {0.9+lvl(10)/2} 3061n {0.9+lvl(11)/2}
+ 3260n {0.9+lvl(11)/2} 3261n {0.9+lvl(12)/2}
+ 3460n {0.9+lvl(12)/2} 3461n {0.9+lvl(13)/2}
+ 3660n {0.9+lvl(13)/2} 3661n {0.9+lvl(14)/2}
+ 3860n {0.9+lvl(14)/2} 3861n {0.9+lvl(15)/2}
+ )
vsrcn srcn 0 pwl(0 {0.9-lvl(0)/2}
+ 1060n {0.9-lvl(0)/2} 1061n {0.9-lvl(1)/2}
+ 1260n {0.9-lvl(1)/2} 1261n {0.9-lvl(2)/2}
+ 1460n {0.9-lvl(2)/2} 1461n {0.9-lvl(3)/2}
+ 1660n {0.9-lvl(3)/2} 1661n {0.9-lvl(4)/2}
+ 1860n {0.9-lvl(4)/2} 1861n {0.9-lvl(5)/2}
+ 2060n {0.9-lvl(5)/2} 2061n {0.9-lvl(6)/2}
+ 2260n {0.9-lvl(6)/2} 2261n {0.9-lvl(7)/2}
+ 2460n {0.9-lvl(7)/2} 2461n {0.9-lvl(8)/2}
+ 2660n {0.9-lvl(8)/2} 2661n {0.9-lvl(9)/2}
+ 2860n {0.9-lvl(9)/2} 2861n {0.9-lvl(10)/2}
+ 3060n {0.9-lvl(10)/2} 3061n {0.9-lvl(11)/2}
+ 3260n {0.9-lvl(11)/2} 3261n {0.9-lvl(12)/2}
+ 3460n {0.9-lvl(12)/2} 3461n {0.9-lvl(13)/2}
+ 3660n {0.9-lvl(13)/2} 3661n {0.9-lvl(14)/2}
+ 3860n {0.9-lvl(14)/2} 3861n {0.9-lvl(15)/2}
+ )

* clock low is sampling, high is evaluation; the converter samples on the falling edge
vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

* settled charges for the first level (-0.5 V differential out)
.param cmfb_settled=0.7
.ic v(xdut.vcm)=0.9 v(xdut.ap)=0.5 v(xdut.an)=0.5 v(xdut.cmfb)={cmfb_settled} v(outp)=0.65 v(outn)=1.15
+ v(xdut.xnetwork.c3p)=0.5 v(xdut.xnetwork.c3n)=0.5 v(xdut.xnetwork.c2p)=0.9 v(xdut.xnetwork.c2n)=0.9

.control
set num_threads=1

* The CMFB node settles within about 15 mV of vbp, because the output sources run
* at the bias unit's current density. The CMFB's own reference is no preset: it
* follows the first stage, which a free or preset operating point can leave at a
* rail under mismatch.
op
let vbp_op = v(xdut.vbp)
let gain_op = v(gainvalue)
set gain_set = $&gain_op
alterparam cmfb_settled = $&vbp_op
reset
save v(outp) v(outn) v(vdd) i(vsupply)
tran 1n 4101n
let vdiff = v(outp) - v(outn)

* each level read at the clock edge that closes its second evaluation phase
meas tran vout00 find vdiff at=1100n
meas tran vout01 find vdiff at=1300n
meas tran vout02 find vdiff at=1500n
meas tran vout03 find vdiff at=1700n
meas tran vout04 find vdiff at=1900n
meas tran vout05 find vdiff at=2100n
meas tran vout06 find vdiff at=2300n
meas tran vout07 find vdiff at=2500n
meas tran vout08 find vdiff at=2700n
meas tran vout09 find vdiff at=2900n
meas tran vout10 find vdiff at=3100n
meas tran vout11 find vdiff at=3300n
meas tran vout12 find vdiff at=3500n
meas tran vout13 find vdiff at=3700n
meas tran vout14 find vdiff at=3900n
meas tran vout15 find vdiff at=4100n
compose vout values vout00 vout01 vout02 vout03 vout04 vout05 vout06 vout07
+ vout08 vout09 vout10 vout11 vout12 vout13 vout14 vout15

* least-squares gain against the ideal source levels
let vin = (-0.5 + vector(16)/15)/$gain_set
let dx = vin - mean(vin)
let dy = vout - mean(vout)
let slope = mean(dx*dy)/mean(dx*dx)
let gain_err_pct = 100*(slope/$gain_set - 1)
let fit_residual = vout - mean(vout) - slope*dx
let linearity_mv = 1000*vecmax(abs(fit_residual))
echo "gain_err_pct = $&gain_err_pct"
echo "linearity_mv = $&linearity_mv"

* supply power over the staircase once the setting is in force, clock generator and bias included
meas tran isupply avg i(vsupply) from=1100n to=4100n
meas tran vsupply_avg avg v(vdd) from=1100n to=4100n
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
