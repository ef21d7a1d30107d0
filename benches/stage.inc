* Docara stage in its testbench: bias current, source impedance, control pins and converter load
.include spice/docara_core.spice
.include spice/docara_network.spice
.include spice/docara.spice

* 20 uA reference current; it folds back within about 50 mV of vdd, as a PMOS mirror output would
bibias vdd ibias i = 20u*tanh((v(vdd) - v(ibias))/50m)

* 100 Ohm source on each input, 200 Ohm clock driver
rsrcp srcp inp 100
rsrcn srcn inn 100
rclk clksrc clk 200

* rst_n is released on the falling clk edge at reset_release. The control pins swing
* with the supply, as the chip's own drivers do, through 200 Ohm; their levels come
* from benches/setting.inc or from the deck.
vresetunit resetunit 0 pwl(0 0 {reset_release} 0 {reset_release + 0.2n} 1)
breset rstsrc 0 v = v(vdd)*v(resetunit)
rgain1 gain1src gain1 200
rgain0 gain0src gain0 200
rrst rstsrc rst_n 200

* converter sampling load and its ready input
cloadp outp 0 1p
cloadn outn 0 1p
cready ready 0 5f

xdut vdd 0 inp inn outp outn clk ibias rst_n gain1 gain0 ready docara

* The reference has a second, unstable DC solution with its amplifier tail collapsed,
* which the operating point can land on under mismatch. Start the solver near the
* working state.
.nodeset v(xdut.xvref.na)=0.7 v(xdut.xvref.nb)=0.7 v(xdut.xvref.g)=0.85 v(xdut.xvref.xamp.nt)=0.2
+ v(xdut.vcm)=0.9 v(xdut.va)=0.5
