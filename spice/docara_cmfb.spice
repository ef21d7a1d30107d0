* docara_cmfb: switched-capacitor common-mode feedback

.subckt docara_cmfb vdd vss outp outn cmfb phi1 phi1b phi2 phi2b vcm cmref vbn

* sense capacitors, 206 fF each at tt (10 x 10 um), against 1066 fF of gate on each
* output source, so the control node sees about a sixth of an output common-mode step
xcsp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* refresh capacitors, 206 fF each at tt (10 x 10 um), the same as the sense capacitors
xcrp crpo crpc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrn crno crnc sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Phase 1: refresh capacitors to (vcm, cmref). Every switch is an lvt transmission gate
* (NMOS 1/0.15, PMOS 2/0.35). With regular devices the output-side gates barely
* conducted at ss_cold above 0.9 V, and the refresh charge crept onto the sense
* node with a 15 ns time constant that dragged the output common mode.
xs1a_n crpo phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1a_p crpo phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1b_n crno phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b_p crno phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1c_n crpc phi1 cmrefh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1c_p crpc phi1b cmrefh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1d_n crnc phi1 cmrefh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1d_p crnc phi1b cmrefh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Phase 2: refresh capacitors across the sense capacitors
xs2a_n crpo phi2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a_p crpo phi2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2b_n crno phi2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b_p crno phi2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2c_n crpc phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2c_p crpc phi2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2d_n crnc phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2d_p crnc phi2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Overload hold. A driven first stage pulls cmref down with it, and the refresh would
* then carry that onto the control node. A sixth-size mirror of the reference diode
* is compared with a sink on vbn, and when the reference carries 1.7 times its normal
* current the refresh side is cut from cmref and keeps its last level.
xdetp det cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdetn det vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinvp detb det vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn detb det vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk_n cmrefh detb cmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrk_p cmrefh det cmref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends docara_cmfb
