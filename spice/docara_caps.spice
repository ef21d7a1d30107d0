* Docara capacitor array, typed out by spice/gen_caps.py (do not edit by hand)
* 250 fF cap_mim_m3_1 units, 11.03 um square (2 fF/um2 on a 0.15 um grown edge).
* The top plate (first terminal) goes to node A, the gain groups' node-A plates and
* the C3 switch plate, which must carry the least parasitic; the bottom plate, with
* its substrate capacitance, goes to the driven nodes. C1 is three groups on one
* bottom plate: two units always on node A, two more for gains four and eight
* (a4), four more for gain eight (a8).

.subckt docara_caps ap an a4p a4n a8p a8n c1p c1n c2p c2n c3p c3n outp outn

* C1 p side, two units
xc1p0 ap c1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p1 ap c1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* C1 p side, a4 group, two units
xc1a4p0 a4p c1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1a4p1 a4p c1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* C1 p side, a8 group, four units
xc1a8p0 a8p c1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1a8p1 a8p c1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1a8p2 a8p c1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1a8p3 a8p c1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* C2 p side, one unit
xc2p0 ap c2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* C3 p side, four units
xc3p0 c3p outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3p1 c3p outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3p2 c3p outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3p3 c3p outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* C1 n side, two units
xc1n0 an c1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n1 an c1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* C1 n side, a4 group, two units
xc1a4n0 a4n c1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1a4n1 a4n c1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* C1 n side, a8 group, four units
xc1a8n0 a8n c1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1a8n1 a8n c1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1a8n2 a8n c1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1a8n3 a8n c1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* C2 n side, one unit
xc2n0 an c2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* C3 n side, four units
xc3n0 c3n outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n1 c3n outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n2 c3n outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n3 c3n outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends docara_caps
