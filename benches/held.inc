* Docara with its phase lines held, for the loop and noise benches
* The OTA and the CMFB are placed apart, with loop probes between them and at node A.
.include spice/docara_network.spice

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

xnetwork vdd 0 inp inn ap an outp outn vcm va
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb docara_network

* probes between node A and the OTA inputs, and between the CMFB and the sink gates
vprobep ap apg dc 0 ac 0
vproben an ang dc 0 ac 0
iprobep 0 apg dc 0 ac 0
iproben 0 ang dc 0 ac 0
vprobecm cmfb cmfbg dc 0 ac 0
iprobecm 0 cmfbg dc 0 ac 0

xota vdd 0 ang apg outp outn cmfbg vbp vbpc vbnc vbn docara_ota
xcmfb vdd 0 outp outn cmfb phi1 phi1b phi2 phi2b vcm vbn docara_cmfb

* DC paths: node A at va while the outputs sit at 0.9 V, and the CMFB node at the
* value its refresh capacitors settle to (vbn plus the output common-mode error)
.param rfeedback=1g
rdcp outp ap {rfeedback}
rdcn outn an {rfeedback}
rgndp ap 0 {rfeedback*0.5/(0.9-0.5)}
rgndn an 0 {rfeedback*0.5/(0.9-0.5)}
bsettled settled 0 v = v(vbn) + (v(outp) + v(outn))/2 - v(vcm)
rsettled settled cmfb {rfeedback}

* converter sampling load
cloadp outp 0 1p
cloadn outn 0 1p
