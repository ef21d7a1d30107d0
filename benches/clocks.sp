Docara clocks: phase lines loaded by every switch of the stage
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl_tie.spice
vsupply vdd 0 {vdd}
.param reset_release=100n

vsrcp srcp 0 0.9
vsrcn srcn 0 0.9
vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

.ic v(xdut.vcm)=0.9 v(xdut.ap)=0.5 v(xdut.an)=0.5 v(outp)=0.9 v(outn)=0.9
+ v(xdut.xnetwork.c3p)=0.5 v(xdut.xnetwork.c3n)=0.5 v(xdut.xnetwork.c2p)=0.9 v(xdut.xnetwork.c2n)=0.9

.control
set num_threads=1
save v(vdd) v(clk) v(xdut.phi1) v(xdut.phi1b) v(xdut.phi1e) v(xdut.phi1eb)
+ v(xdut.phi2) v(xdut.phi2b) v(xdut.phi2e) v(xdut.phi2eb)
tran 0.02n 345n

meas tran vdd_level find v(vdd) at=200n
let half = vdd_level/2

* sampling to evaluation, clk rises at 250 ns
meas tran off1_phi1 when v(xdut.phi1)=$&half fall=1 from=240n
meas tran off1_phi1e when v(xdut.phi1e)=$&half fall=1 from=240n
meas tran off1_phi1b when v(xdut.phi1b)=$&half rise=1 from=240n
meas tran off1_phi1eb when v(xdut.phi1eb)=$&half rise=1 from=240n
meas tran on2_phi2 when v(xdut.phi2)=$&half rise=1 from=240n
meas tran on2_phi2e when v(xdut.phi2e)=$&half rise=1 from=240n
meas tran on2_phi2b when v(xdut.phi2b)=$&half fall=1 from=240n
meas tran on2_phi2eb when v(xdut.phi2eb)=$&half fall=1 from=240n
compose phase1_off values off1_phi1 off1_phi1e off1_phi1b off1_phi1eb
compose phase2_on values on2_phi2 on2_phi2e on2_phi2b on2_phi2eb
let gap_rise = vecmin(phase2_on) - vecmax(phase1_off)

* evaluation to sampling, clk falls at 300 ns
meas tran off2_phi2 when v(xdut.phi2)=$&half fall=1 from=290n
meas tran off2_phi2e when v(xdut.phi2e)=$&half fall=1 from=290n
meas tran off2_phi2b when v(xdut.phi2b)=$&half rise=1 from=290n
meas tran off2_phi2eb when v(xdut.phi2eb)=$&half rise=1 from=290n
meas tran on1_phi1 when v(xdut.phi1)=$&half rise=1 from=290n
meas tran on1_phi1e when v(xdut.phi1e)=$&half rise=1 from=290n
meas tran on1_phi1b when v(xdut.phi1b)=$&half fall=1 from=290n
meas tran on1_phi1eb when v(xdut.phi1eb)=$&half fall=1 from=290n
compose phase2_off values off2_phi2 off2_phi2e off2_phi2b off2_phi2eb
compose phase1_on values on1_phi1 on1_phi1e on1_phi1b on1_phi1eb
let gap_fall = vecmin(phase1_on) - vecmax(phase2_off)

compose gaps values gap_rise gap_fall
let gap_ns = 1e9*vecmin(gaps)
let gap_rise_ns = 1e9*gap_rise
let gap_fall_ns = 1e9*gap_fall
echo "gap_ns = $&gap_ns"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"

* lead of each early phase over its late phase
let lead1 = off1_phi1 - off1_phi1e
let lead2 = off2_phi2 - off2_phi2e
compose leads values lead1 lead2
let early_ns = 1e9*vecmin(leads)
echo "early_ns = $&early_ns"

* phase delay from the rising clk edge at the port
meas tran clk_rise when v(clk)=$&half rise=1 from=240n
let lag_ns = 1e9*(on2_phi2 - clk_rise)
echo "lag_ns = $&lag_ns"
.endc
.end
