* Docara switched-capacitor gain stage, gains of two, four and eight

.subckt docara vdd vss inp inn outp outn clk ibias rst_n gain1 gain0 ready

* clocks, bias and references
xclock vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb docara_clock
xbias vdd vss ibias vbp vbpc vbnc vbn docara_bias
xvref vdd vss vcm va docara_vref

* gain select
xctrl vdd vss clk rst_n gain1 gain0 en4 en4b en8 en8b comp8 comp8b ready docara_ctrl

* OTA and CMFB; both common-mode loops close here, and node A of the p side
* drives the inverting input
xcore vdd vss an ap outp outn cmfb cmfb firstcm firstcm vbp vbpc vbnc vbn
+ phi1 phi1b phi2 phi2b vcm comp8 comp8b docara_core

* capacitors and switches
xnetwork vdd vss inp inn ap an outp outn vcm va
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb en4 en4b en8 en8b docara_network

* estimated wire loads on the phase lines
cwphi1 phi1 vss 30f
cwphi1b phi1b vss 30f
cwphi2 phi2 vss 30f
cwphi2b phi2b vss 30f
cwphi1e phi1e vss 15f
cwphi1eb phi1eb vss 15f
cwphi2e phi2e vss 15f
cwphi2eb phi2eb vss 15f

.ends docara
