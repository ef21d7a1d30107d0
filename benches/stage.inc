* Docara stage in its testbench: bias current, source impedance and converter load
.include spice/docara_core.spice
.include spice/docara_network.spice
.include spice/docara.spice

* 20 uA reference current; it folds back within about 50 mV of vdd, as a PMOS mirror output would
bibias vdd ibias i = 20u*tanh((v(vdd) - v(ibias))/50m)

* 100 Ohm source on each input, 200 Ohm clock driver
rsrcp srcp inp 100
rsrcn srcn inn 100
rclk clksrc clk 200

* converter sampling load
cloadp outp 0 1p
cloadn outn 0 1p

xdut vdd 0 inp inn outp outn clk ibias docara

* The reference has a second, unstable DC solution with its amplifier tail collapsed,
* which the operating point can land on under mismatch. Start the solver near the
* working state.
.nodeset v(xdut.xvref.na)=0.7 v(xdut.xvref.nb)=0.7 v(xdut.xvref.g)=0.85 v(xdut.xvref.xamp.nt)=0.2
+ v(xdut.vcm)=0.9 v(xdut.va)=0.5
