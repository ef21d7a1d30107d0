* Docara gain-of-four switched-capacitor stage

.subckt docara vdd vss inp inn outp outn clk ibias

* clocks, bias and references
xclock vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb docara_clock
xbias vdd vss ibias vbp vbpc vbnc vbn docara_bias
xvref vdd vss vcm va docara_vref

* OTA and CMFB; both common-mode loops close here, and node A of the p side
* drives the inverting input
xcore vdd vss an ap outp outn cmfb cmfb firstcm firstcm vbp vbpc vbnc vbn
+ phi1 phi1b phi2 phi2b vcm docara_core

* capacitors and switches
xnetwork vdd vss inp inn ap an outp outn vcm va
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb docara_network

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
