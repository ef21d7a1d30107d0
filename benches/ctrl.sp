Docara select logic: gate netlist from reset through two gain changes
.include spice/docara_ctrl.spice
.param gain=4

vsupply vdd 0 {vdd}

* 10 MHz clk through 200 Ohm, falling edges at 100 ns, 200 ns, ...
vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clksrc clk 200

* rst_n released on the falling edge at 1 us
vrst rstsrc 0 pwl(0 0 1000n 0 1000.2n {vdd})
rrst rstsrc rst_n 200

* gain eight (10) at 11.525 us with clk low, then gain two (01) one bit a cycle
* from 13.075 us with clk high, through 00 for a single edge
vgain1 g1src 0 pwl(0 0 11525n 0 11525.2n {vdd} 13075n {vdd} 13075.2n 0)
vgain0 g0src 0 pwl(0 0 13175n 0 13175.2n {vdd})
rgain1 g1src gain1 200
rgain0 g0src gain0 200

* switch gates and the converter's ready input as load
cen4 en4 0 50f
cen4b en4b 0 50f
cen8 en8 0 50f
cen8b en8b 0 50f
ccomp8 comp8 0 50f
ccomp8b comp8b 0 50f
cready ready 0 50f

xctrl vdd 0 clk rst_n gain1 gain0 en4 en4b en8 en8b comp8 comp8b ready docara_ctrl

.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(en4) v(en4b) v(en8) v(en8b) v(comp8) v(comp8b) v(ready)
tran 10n 14.5u

meas tran supply find v(vdd) at=500n
let half = supply/2

* levels in reset
meas tran reset_en4 find v(en4) at=900n
meas tran reset_en8 find v(en8) at=900n
meas tran reset_ready find v(ready) at=900n
let en4_reset_v = reset_en4
let en8_reset_v = reset_en8
let ready_reset_v = reset_ready
echo "en4_reset_v = $&en4_reset_v"
echo "en8_reset_v = $&en8_reset_v"
echo "ready_reset_v = $&ready_reset_v"

* start-up: ready after the release at 1 us
meas tran start_up when v(ready)=$&half rise=1
let ready_start_us = 1e6*start_up
echo "ready_start_us = $&ready_start_us"

* gain eight
meas tran eight_down when v(ready)=$&half fall=1 from=11.5u
meas tran eight_en8 when v(en8)=$&half rise=1 from=11.5u
meas tran eight_comp8 when v(comp8)=$&half rise=1 from=11.5u
meas tran eight_en8b when v(en8b)=$&half fall=1 from=11.5u
meas tran eight_up when v(ready)=$&half rise=1 from=11.5u
let ready_fall8_us = 1e6*eight_down
let en8_rise_us = 1e6*eight_en8
let comp8_rise_us = 1e6*eight_comp8
let en8b_fall_us = 1e6*eight_en8b
let ready_rise8_us = 1e6*eight_up
echo "ready_fall8_us = $&ready_fall8_us"
echo "en8_rise_us = $&en8_rise_us"
echo "comp8_rise_us = $&comp8_rise_us"
echo "en8b_fall_us = $&en8b_fall_us"
echo "ready_rise8_us = $&ready_rise8_us"

* gain two, through 00 for one edge
meas tran two_down when v(ready)=$&half fall=1 from=13u
meas tran two_en8 when v(en8)=$&half fall=1 from=13u
meas tran two_en4 when v(en4)=$&half fall=1 from=13u
meas tran two_en4b when v(en4b)=$&half rise=1 from=13u
meas tran two_up when v(ready)=$&half rise=1 from=13u
let ready_fall2_us = 1e6*two_down
let en8_fall_us = 1e6*two_en8
let en4_fall_us = 1e6*two_en4
let en4b_rise_us = 1e6*two_en4b
let ready_rise2_us = 1e6*two_up
echo "ready_fall2_us = $&ready_fall2_us"
echo "en8_fall_us = $&en8_fall_us"
echo "en4_fall_us = $&en4_fall_us"
echo "en4b_rise_us = $&en4b_rise_us"
echo "ready_rise2_us = $&ready_rise2_us"

* clk falling edge to en8 for the gain change
meas tran edge8 when v(clk)=$&half fall=1 from=11.95u
let en8_delay_ns = 1e9*(eight_en8 - edge8)
echo "en8_delay_ns = $&en8_delay_ns"
.endc
.end
