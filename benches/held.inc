* Docara with its phase lines held, for the loop and noise benches
.include spice/docara_core.spice
.include spice/docara_network.spice
.include spice/docara_ctrl_tie.spice

vsupply vdd 0 {vdd}
bibias vdd ibias i = 20u*tanh((v(vdd) - v(ibias))/50m)
xbias vdd 0 ibias vbp vbpc vbnc vbn docara_bias
xvref vdd 0 vcm va docara_vref
.nodeset v(xvref.na)=0.7 v(xvref.nb)=0.7 v(xvref.g)=0.85 v(xvref.xamp.nt)=0.2 v(vcm)=0.9 v(va)=0.5

* phase lines held in evaluation, or in sampling once a deck sets sampling=1
.param sampling=0
vphi1 phi1 0 {sampling*vdd}
vphi1b phi1b 0 {(1-sampling)*vdd}
vphi1e phi1e 0 {sampling*vdd}
vphi1eb phi1eb 0 {(1-sampling)*vdd}
vphi2 phi2 0 {(1-sampling)*vdd}
vphi2b phi2b 0 {sampling*vdd}
vphi2e phi2e 0 {(1-sampling)*vdd}
vphi2eb phi2eb 0 {sampling*vdd}

* 0.9 V inputs through the 100 Ohm source
vsrcp srcp 0 0.9
vsrcn srcn 0 0.9
rsrcp srcp inp 100
rsrcn srcn inn 100

* gain setting from the deck's gain parameter through 200 Ohm, clock held low, out of reset
vgain1 gain1src 0 {gain == 8 ? vdd : 0}
vgain0 gain0src 0 {gain == 2 ? vdd : 0}
rgain1 gain1src gain1 200
rgain0 gain0src gain0 200
vclkheld clk 0 0
vrst rst_n 0 {vdd}
cready ready 0 5f
xctrl vdd 0 clk rst_n gain1 gain0 en4 en4b en8 en8b comp8 comp8b ready docara_ctrl

xnetwork vdd 0 inp inn ap an outp outn vcm va
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb en4 en4b en8 en8b docara_network

* probes between node A and the OTA inputs, between the CMFB and the output sources,
* and between the first stage's common-mode sense and its loads
vprobep ap apg dc 0 ac 0
vproben an ang dc 0 ac 0
iprobep 0 apg dc 0 ac 0
iproben 0 ang dc 0 ac 0
vprobecm cmfb ctrl dc 0 ac 0
iprobecm 0 ctrl dc 0 ac 0
vprobefirst cmsense cmload dc 0 ac 0
iprobefirst 0 cmload dc 0 ac 0

xcore vdd 0 ang apg outp outn cmfb ctrl cmsense cmload vbp vbpc vbnc vbn
+ phi1 phi1b phi2 phi2b vcm comp8 comp8b docara_core

* DC paths: node A at va while the outputs sit at 0.9 V, and the CMFB node at the
* value its refresh capacitors settle to (the CMFB reference plus the output common-mode error)
.param rfeedback=1g
rdcp outp ap {rfeedback}
rdcn outn an {rfeedback}
rgndp ap 0 {rfeedback*0.5/(0.9-0.5)}
rgndn an 0 {rfeedback*0.5/(0.9-0.5)}
bsettled settled 0 v = v(xcore.cmref) + (v(outp) + v(outn))/2 - v(vcm)
rsettled settled cmfb {rfeedback}

* S1's bootstrap capacitor keeps the charge of its hold phase while the clocks run.
* With the phases held, the operating point leaves it where leakages balance, which
* at ss_cold put S1's gate 0.49 V above its input instead of about 1.48 V and let
* C1 float off the source. Hold it at the level it reaches when switched (0.914 of
* vdd at ss_cold) through 100 MOhm.
rkeepp xnetwork.xs1p.top keepp 100meg
vkeepp keepp xnetwork.xs1p.bottom {0.914*vdd}
rkeepn xnetwork.xs1n.top keepn 100meg
vkeepn keepn xnetwork.xs1n.bottom {0.914*vdd}

* The overload reset's clip latch is written in every evaluation phase, low while the
* outputs are in range. With the phases held in sampling it keeps whichever state the
* operating point gives, and a high one shorts node A and opens the sampling loop.
.nodeset v(xnetwork.clipheld)=0

* These paths also make a second DC state, with node A high enough to starve the
* input pair and both outputs at vdd. The switched stage leaves it because C3 brings
* node A back to va each cycle, but the held one cannot, so start the solver near
* the working state.
.nodeset v(ap)=0.5 v(an)=0.5 v(outp)=0.9 v(outn)=0.9

* converter sampling load
cloadp outp 0 1p
cloadn outn 0 1p
