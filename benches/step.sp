Docara step: 1 Vpp output step with a stretched evaluation phase
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl_tie.spice
vsupply vdd 0 {vdd}
.param reset_release=100n

* minus full scale for cycles 0-5, plus full scale sampled in cycle 6
* full scale is 1 Vpp differential over the gain
.param full=0.5/gain
vsrcp srcp 0 pwl(0 {0.9-full/2} 560n {0.9-full/2} 561n {0.9+full/2})
vsrcn srcn 0 pwl(0 {0.9+full/2} 560n {0.9+full/2} 561n {0.9-full/2})

* six ordinary cycles, then the evaluation phase of cycle 6 held for 400 ns
vclk clksrc 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0
+ 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0
+ 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0 450n 0 450.2n {vdd} 500n {vdd} 500.2n 0
+ 550n 0 550.2n {vdd} 600n {vdd} 600.2n 0 650n 0 650.2n {vdd})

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
alterparam cmfb_settled = $&vbp_op
reset
save v(vdd) v(clk) v(outp) v(outn) v(xdut.ap) v(xdut.an) v(xdut.phi1e) v(xdut.phi2)
tran 0.1n 1050n
let vdiff = v(outp) - v(outn)

meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2

* evaluation starts at the rising clk edge at the port, so the phase delay counts
meas tran t_clk when v(clk)=$&half rise=7
meas tran t_phi2 when v(xdut.phi2)=$&half rise=1 from=$&t_clk
let lag_ns = 1e9*(t_phi2 - t_clk)
echo "lag_ns = $&lag_ns"

* settling 40 ns after the clk edge, against the end of the stretched phase
let t_read = t_clk + 40n
meas tran vout_before find vdiff at=600n
meas tran vout_40ns find vdiff at=$&t_read
meas tran vout_final find vdiff at=1045n
let settle_err_pct = 100*abs(vout_40ns - vout_final)/abs(vout_final - vout_before)
echo "settle_err_pct = $&settle_err_pct"

* slewing: from phi2 rising until the slope along the step last exceeds 90% of its peak
* The peak is searched from 0.5 ns after phi2 to skip the brief jump as S2 and S4 share charge.
let step_size = vout_final - vout_before
let slope = deriv(vdiff)*step_size/abs(step_size)
let t_search = t_phi2 + 0.5n
meas tran slope_peak max slope from=$&t_search to=$&t_read
let slope_edge = 0.9*slope_peak
meas tran t_slewed when slope=$&slope_edge fall=last from=$&t_search to=$&t_read
let slew_ns = 1e9*(t_slewed - t_phi2)
echo "slew_ns = $&slew_ns"

* phase-1 excursion of each output before evaluation, and node A when S5 opens
meas tran outp_max max v(outp) from=600n to=650n
meas tran outp_min min v(outp) from=600n to=650n
meas tran outn_max max v(outn) from=600n to=650n
meas tran outn_min min v(outn) from=600n to=650n
meas tran t_hold when v(xdut.phi1e)=$&half fall=7
meas tran nodea_p find v(xdut.ap) at=$&t_hold
meas tran nodea_n find v(xdut.an) at=$&t_hold

* 550 to 700 ns on a 0.1 ns grid for the datasheet plot
set tran_plot = $curplot
setplot new
let time = 550n + 0.1n*vector(1501)
setscale time
let vdiff = interpolate({$tran_plot}.vdiff)
let error_pct = 100*abs(vdiff - {$tran_plot}.vout_final)/abs({$tran_plot}.step_size)
set wr_singlescale
set wr_vecnames
wrdata step_settle.dat vdiff error_pct
setplot $tran_plot
.endc
.end
