* Ideal stand-in for the stage, with known answers for the bench measurements.
* It takes the place of benches/stage.inc in tests/test_benches.py and needs no PDK.
* Known behaviour: gain G*(1+gain_error), with G eight when gain1 is high, two when
* gain0 is high and four otherwise, input offset offset_in, common-mode gain
* cm_gain, single-pole settling with tau in evaluation after slewing at slew_rate (V/s),
* output held in sampling, 1.8 kOhm from vdd to ground, phi2 rising phase_delay after clk,
* phases 2.0 ns apart at half supply, early phases 0.5 ns early, and a differential
* supply gain supply_gain from vdd to the output.

.param gain_error=0.005 offset_in=1m cm_gain=0.004 tau=8n slew_rate=1e15 phase_delay=2.6n
.param skew_rise=0 skew_fall=0 glitch=0 glitch_at=2.95u cm_offset=0 supply_gain=0

.subckt docara vdd vss inp inn outp outn clk ibias rst_n gain1 gain0 ready
rsupply vdd vss 1.8k
ribias ibias vss 10k
bhalf half vss v = v(vdd)/2

* clock taps: 0.1, 0.6 ns and phase_delay after clk, and skewed taps for two complements
bclk clkbuf vss v = v(clk)
tearly clkbuf vss clk01 vss z0=1k td=0.1n
rearly clk01 vss 1k
tshort clkbuf vss clk06 vss z0=1k td=0.6n
rshort clk06 vss 1k
tlong clkbuf vss clk26 vss z0=1k td={phase_delay}
rlong clk26 vss 1k
trise clkbuf vss clkrs vss z0=1k td={phase_delay-skew_rise}
rrise clkrs vss 1k
tfall clkbuf vss clkfs vss z0=1k td={phase_delay-skew_fall}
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

* input sampled while phi1 is high, output driven only while phi2 is high; 1 kOhm onto
* 1 pF is a 1 ns node, which the benches' 1 ns maximum step follows
.model ideal_switch sw vt=0 vh=0 ron=1k roff=1e12
bvin vin vss v = v(inp) - v(inn)
bvcm vcmin vss v = (v(inp) + v(inn))/2
ssample vin held phi1 half ideal_switch
chold held vss 1p
ssamplecm vcmin heldcm phi1 half ideal_switch
choldcm heldcm vss 1p
bselected selected vss v = v(gain1) > v(half) ? 8 : (v(gain0) > v(half) ? 2 : 4)
btarget target vss v = v(selected)*(1+gain_error)*(v(held) + offset_in) + cm_gain*(v(heldcm) - 0.9)
bevaluate vss vout i = hi(v(phi2)-v(half))*1n*max(-slew_rate, min(slew_rate, (v(target)-v(vout))/tau))
cout vout vss 1n
rhold vout target 1e15

* outputs around half supply, with an optional 50 mV common-mode glitch
vglitch glitchsrc vss pulse(0 50m {glitch_at} 1n 1n 100n)
boutp outp vss v = v(vdd)/2 + cm_offset + glitch*v(glitchsrc) + v(vout)/2 + supply_gain*(v(vdd) - 1.8)/2
boutn outn vss v = v(vdd)/2 + cm_offset + glitch*v(glitchsrc) - v(vout)/2 - supply_gain*(v(vdd) - 1.8)/2

* node A follows the held input, 10 mV per volt above va
bap ap vss v = 0.5 + 0.01*v(held)
ban an vss v = 0.5 - 0.01*v(held)
* bias line that the benches read, and the CMFB node that they preset
rvbp vbp vss 1k
rready ready vdd 1k
rrst rst_n vss 1meg
rgain1 gain1 vss 1meg
rgain0 gain0 vss 1meg
rcmfb cmfb vss 1k
xnetwork vss stub_network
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


* plate nodes that the benches preset with .ic, and the overload reset, which stays low
* unless a test raises it to reset_level for reset_width from reset_at (0.1 ns edges)
.param reset_level=0 reset_at=500n reset_width=5n
.subckt stub_network vss
rc2p c2p vss 1k
rc2n c2n vss 1k
rc3p c3p vss 1k
rc3n c3n vss 1k
vreset reset vss pwl(0 0 {reset_at} 0 {reset_at+0.1n} {reset_level}
+ {reset_at+0.1n+reset_width} {reset_level} {reset_at+0.2n+reset_width} 0)
.ends stub_network

bibias vdd ibias i = 20u*tanh((v(vdd) - v(ibias))/50m)
rsrcp srcp inp 100
rsrcn srcn inn 100
rclk clksrc clk 200
vresetunit resetunit 0 pwl(0 0 {reset_release} 0 {reset_release + 0.2n} 1)
breset rstsrc 0 v = v(vdd)*v(resetunit)
rgain1 gain1src gain1 200
rgain0 gain0src gain0 200
rrst rstsrc rst_n 200
cloadp outp 0 1p
cloadn outn 0 1p
cready ready 0 5f
xdut vdd 0 inp inn outp outn clk ibias rst_n gain1 gain0 ready docara
