* Ideal stand-in for the stage, with known answers for the bench measurements.
* It takes the place of benches/stage.inc in tests/test_benches.py and needs no PDK.
* Known behaviour: gain 4*(1+gain_error), input offset offset_in, common-mode gain
* cm_gain, single-pole settling with tau in evaluation, output held in sampling,
* 1.8 kOhm from vdd to ground, phases 2.0 ns apart at half supply, early phases 0.5 ns early,
* and a differential supply gain supply_gain from vdd to the output.

.param gain_error=0.005 offset_in=1m cm_gain=0.004 tau=8n
.param skew_rise=0 skew_fall=0 glitch=0 glitch_at=2.95u cm_offset=0 supply_gain=0

.subckt docara vdd vss inp inn outp outn clk ibias
rsupply vdd vss 1.8k
ribias ibias vss 10k
bhalf half vss v = v(vdd)/2

* clock taps: 0.1, 0.6 and 2.6 ns after clk, and skewed taps for two complements
bclk clkbuf vss v = v(clk)
tearly clkbuf vss clk01 vss z0=1k td=0.1n
rearly clk01 vss 1k
tshort clkbuf vss clk06 vss z0=1k td=0.6n
rshort clk06 vss 1k
tlong clkbuf vss clk26 vss z0=1k td=2.6n
rlong clk26 vss 1k
trise clkbuf vss clkrs vss z0=1k td={2.6n-skew_rise}
rrise clkrs vss 1k
tfall clkbuf vss clkfs vss z0=1k td={2.6n-skew_fall}
rfall clkfs vss 1k

* phase 2 needs both taps high, phase 1 both low
.func hi(x) {0.5*(1+tanh((x)/0.01))}
bphi2 phi2 vss v = v(vdd)*hi(v(clk26)-v(half))*hi(v(clk06)-v(half))
bphi2e phi2e vss v = v(vdd)*hi(v(clk26)-v(half))*hi(v(clk01)-v(half))
bphi1 phi1 vss v = v(vdd)*hi(v(half)-v(clk26))*hi(v(half)-v(clk06))
bphi1e phi1e vss v = v(vdd)*hi(v(half)-v(clk26))*hi(v(half)-v(clk01))
bphi2b phi2b vss v = v(vdd)*(1 - hi(v(clkrs)-v(half))*hi(v(clk06)-v(half)))
bphi2eb phi2eb vss v = v(vdd) - v(phi2e)
bphi1b phi1b vss v = v(vdd) - v(phi1)
bphi1eb phi1eb vss v = v(vdd)*(1 - hi(v(half)-v(clkfs))*hi(v(half)-v(clk01)))

* input sampled while phi1 is high, output driven only while phi2 is high
.model ideal_switch sw vt=0 vh=0 ron=1 roff=1e12
bvin vin vss v = v(inp) - v(inn)
bvcm vcmin vss v = (v(inp) + v(inn))/2
ssample vin held phi1 half ideal_switch
chold held vss 1p
ssamplecm vcmin heldcm phi1 half ideal_switch
choldcm heldcm vss 1p
btarget target vss v = 4*(1+gain_error)*(v(held) + offset_in) + cm_gain*(v(heldcm) - 0.9)
.model settle_switch sw vt=0 vh=0 ron={tau/1n} roff=1e15
sevaluate target vout phi2 half settle_switch
cout vout vss 1n

* outputs around half supply, with an optional 50 mV common-mode glitch
vglitch glitchsrc vss pulse(0 50m {glitch_at} 1n 1n 100n)
boutp outp vss v = v(vdd)/2 + cm_offset + glitch*v(glitchsrc) + v(vout)/2 + supply_gain*(v(vdd) - 1.8)/2
boutn outn vss v = v(vdd)/2 + cm_offset + glitch*v(glitchsrc) - v(vout)/2 - supply_gain*(v(vdd) - 1.8)/2

* node A follows the held input, 10 mV per volt above va
bap ap vss v = 0.5 + 0.01*v(held)
ban an vss v = 0.5 - 0.01*v(held)
* bias line and CMFB node that the benches read and preset
rvbn vbn vss 1k
rcmfb cmfb vss 1k
xnetwork vss stub_network
xcore vdd vss stub_core
xvref vss stub_vref
rvcm vcm vss 1k
rva va vss 1k
.ends docara

* reference nodes that the benches nodeset
.subckt stub_vref vss
rna na vss 1k
rnb nb vss 1k
rg g vss 1k
xamp vss stub_vref_amp
.ends stub_vref
.subckt stub_vref_amp vss
rnt nt vss 1k
.ends stub_vref_amp

* tail node 0.6 V below the supply
.subckt stub_core vdd vss
xota vdd vss stub_ota
.ends stub_core
.subckt stub_ota vdd vss
btail tail vss v = v(vdd) - 0.6
.ends stub_ota

* plate nodes that the benches preset with .ic
.subckt stub_network vss
rc2p c2p vss 1k
rc2n c2n vss 1k
rc3p c3p vss 1k
rc3n c3n vss 1k
.ends stub_network

bibias vdd ibias i = 20u*tanh((v(vdd) - v(ibias))/50m)
rsrcp srcp inp 100
rsrcn srcn inn 100
rclk clksrc clk 200
cloadp outp 0 1p
cloadn outn 0 1p
xdut vdd 0 inp inn outp outn clk ibias docara
