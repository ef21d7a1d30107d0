* docara_bootstrap: bootstrapped NMOS input switch (S1)

.subckt docara_bootstrap in out phi1 phi1b vdd vss

* sampling device, 26 Ohm at ss_cold into the 2 pF of C1's eight units
xswitch in g out vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15
+ ad={0.29*30} as={0.29*30} pd={2*(30+0.29)} ps={2*(30+0.29)}

* 600 fF keeps 1.48 V of the 1.62 V supply across the gate in track (ss_cold)
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* hold: bottom to vss, top to vdd, gate to vss
* The gate reaches vdd plus the input in track, so the pull-down is a cascode whose
* upper device keeps its gate at vdd.
xbottom bottom phi1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
xcharge top g vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
xoffcas g vdd goff vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
xoff goff phi1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
xlift x phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}

* track: top to gate, bottom to input
* x follows the bottom plate, so the PMOS that lifts the gate sees vdd and no more.
xon g x top top sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
xfollow x phi1 bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
xinput in g bottom vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}

.ends docara_bootstrap
