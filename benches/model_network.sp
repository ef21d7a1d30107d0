Docara model parameters: capacitor unit, node-A capacitance and clk-to-phase delays
.param gain=4
.include spice/docara_network.spice

vsupply vdd 0 {vdd}
vcm vcm 0 0.9
va va 0 0.5

* one array unit alone
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* the network with node A driven in antiphase, as the differential signal moves it, and
* the inputs likewise for the C1 plates in sampling
vinp inp 0 dc 0.9 ac 0
vinn inn 0 dc 0.9 ac 0
vout_p outp 0 0.9
vout_n outn 0 0.9
vap ap 0 dc 0.5 ac 0.5
van an 0 dc 0.5 ac 0.5 180
xnetwork vdd 0 inp inn ap an outp outn vcm va
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb en4 en4b en8 en8b docara_network

* gain groups as the setting joins them (gain four: a4 on node A, a8 held at va)
ven4 en4src 0 {gain == 2 ? 0 : vdd}
ven4b en4bsrc 0 {gain == 2 ? vdd : 0}
ven8 en8src 0 {gain == 8 ? vdd : 0}
ven8b en8bsrc 0 {gain == 8 ? 0 : vdd}
ren4 en4src en4 200
ren4b en4bsrc en4b 200
ren8 en8src en8 200
ren8b en8bsrc en8b 200

* clk through the 200 Ohm driver, high at the operating point (evaluation) until
* clk_start is set to 0 for the sampling run
.param clk_start={vdd}
vclk clksrc 0 pulse({clk_start} {vdd-clk_start} 20n 0.2n 0.2n 49.8n 100n)
rclk clksrc clk 200
xclock vdd 0 clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb docara_clock

.control
set num_threads=1

op
ac lin 1 1e6 1e6
let unit_f = abs(imag(i(vunit)))/(2*pi*1e6)
let node_a_p = abs(imag(i(vap)))/(2*pi*1e6*0.5)
let node_a_n = abs(imag(i(van)))/(2*pi*1e6*0.5)
echo "unit_f = $&unit_f"
echo "node_a_p_f = $&node_a_p"
echo "node_a_n_f = $&node_a_n"

* delays from the clk port at half supply: rising edge at 70 ns, falling edge at 120 ns
tran 0.02n 180n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
meas tran t_rise when v(clk)=$&half rise=1
meas tran t_fall when v(clk)=$&half fall=2
meas tran t_held when v(phi1e)=$&half fall=1 from=$&t_rise
meas tran t_eval when v(phi2)=$&half rise=1 from=$&t_rise
meas tran t_hold when v(phi2e)=$&half fall=1 from=$&t_fall
meas tran t_track when v(phi1)=$&half rise=1 from=$&t_fall
let sample_ns = 1e9*(t_held - t_rise)
let eval_ns = 1e9*(t_eval - t_rise)
let hold_ns = 1e9*(t_hold - t_fall)
let track_ns = 1e9*(t_track - t_fall)
echo "sample_ns = $&sample_ns"
echo "eval_ns = $&eval_ns"
echo "hold_ns = $&hold_ns"
echo "track_ns = $&track_ns"

* C1 plates in sampling: C1 itself to node A, held by its source, and the plate's parasitics
alterparam clk_start=0
reset
alter vap acmag=0
alter van acmag=0
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vinn acphase=180
op
ac lin 1 1e6 1e6
let plate_p = abs(imag(i(vinp)))/(2*pi*1e6*0.5)
let plate_n = abs(imag(i(vinn)))/(2*pi*1e6*0.5)
echo "plate_p_f = $&plate_p"
echo "plate_n_f = $&plate_n"
.endc
.end
