* Docara switched-capacitor network: C1 with its gain groups, C2, C3 and their switches

.subckt docara_network vdd vss inp inn ap an outp outn vcm va
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb en4 en4b en8 en8b

xcaps ap an a4p a4n a8p a8n c1p c1n c2p c2n c3p c3n outp outn docara_caps

* S1 input sampling, bootstrapped so that its resistance does not follow the input
* (26 Ohm at 0.9 V and ss_cold, 41 Ohm at ss_hot, and 0.6 Ohm more from 0.775 V to
* 1.025 V, the gain-two full scale)
xs1p inp c1p phi1 phi1b vdd vss docara_bootstrap
xs1n inn c1n phi1 phi1b vdd vss docara_bootstrap

* S2 joins the C1 bottom plates near 0.9 V, where both halves are weakest at ss_cold
* (274 Ohm there, 121 Ohm at ss_hot, 25 Ohm at tt)
xs2 c1p c1n phi2 phi2b vdd vss docara_switch wn=110 wp=70

* S3 returns C2 to vcm
xs3p c2p vcm phi1 phi1b vdd vss docara_switch wn=2 wp=2
xs3n c2n vcm phi1 phi1b vdd vss docara_switch wn=2 wp=2

* S4 closes C2 around the OTA (2.1 kOhm at 0.9 V and ss_cold, 1.0 kOhm at ss_hot, a
* 0.5 ns pole with C2)
xs4p c2p outp phi2 phi2b vdd vss docara_switch wn=10 wp=10
xs4n c2n outn phi2 phi2b vdd vss docara_switch wn=10 wp=10

* S5 ties C3 to node A on the early phase; at 0.5 V only the NMOS conducts
xs5p c3p ap phi1e phi1eb vdd vss docara_switch wn=4 wp=0.42
xs5n c3n an phi1e phi1eb vdd vss docara_switch wn=4 wp=0.42

* half-size S5 dummies on node A take back half of the channel charge
xd5p ap ap phi1eb phi1e vdd vss docara_switch wn=2 wp=0.42
xd5n an an phi1eb phi1e vdd vss docara_switch wn=2 wp=0.42

* S6 returns C3 to va on the early phase
xs6p c3p va phi2e phi2eb vdd vss docara_switch wn=4 wp=0.42
xs6n c3n va phi2e phi2eb vdd vss docara_switch wn=4 wp=0.42

* Overload reset. After an evaluation that ends clipped, the next sampling phase shorts
* ap to an. Without it C3 carries the clipped result into sampling, the output clips
* again, and node A keeps an error for two more samples. Node A stores no offset in
* that one cycle, so the first sample after an overload carries the offset times five.

* Range sensors. clip rises with the outputs 0.77 V (ff, 1.62 V, 85 C) to 0.97 V
* (ss_cold) apart. A settled result is at most 0.5 V apart, where a sensor passes
* under 40 nA, and a clipped one at least 1.6 V. Sampling can take the outputs up to
* about 0.82 V apart, which raises clip at the fast and hot corners and passes up to
* 4.4 uA into the lower output. The loop supplies it, and the latch below ignores it.
xsensep clipb outp outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsensen clipb outn outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sensor load, 3.3 uA (ss_hot) to 11 uA (ff_cold) while a sensor conducts
xsenseload clipb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clip is followed through evaluation and latched as phi2 falls. The latch is static,
* because clip can rise in sampling and a dynamic hold leaks towards it when hot.
xclip clipb vss vss vdd vdd clip sky130_fd_sc_hd__inv_1
xclipheld clip phi2 vss vss vdd vdd clipheld sky130_fd_sc_hd__dlxtp_1
xresetb clipheld phi1e vss vss vdd vdd resetb sky130_fd_sc_hd__nand2_1
xresetinv resetb vss vss vdd vdd reset sky130_fd_sc_hd__inv_1

* reset switch, one device across node A so that its channel charge goes to common mode
xreset ap an reset resetb vdd vss docara_switch wn=1 wp=0.42

* Gain groups to node A. At 0.5 V the NMOS carries the current, and it is weakest hot:
* the two-unit switch measures 388 Ohm at ss_hot and 268 Ohm at ss_cold (pole at
* 820 MHz with its 0.5 pF), the four-unit one 196 and 128 Ohm (810 MHz with 1 pF).
xg4p a4p ap en4 en4b vdd vss docara_switch wn=5 wp=0.42
xg4n a4n an en4 en4b vdd vss docara_switch wn=5 wp=0.42
xg8p a8p ap en8 en8b vdd vss docara_switch wn=10 wp=0.42
xg8n a8n an en8 en8b vdd vss docara_switch wn=10 wp=0.42

* unused groups held at va
xh4p a4p va en4b en4 vdd vss docara_switch wn=1 wp=0.42
xh4n a4n va en4b en4 vdd vss docara_switch wn=1 wp=0.42
xh8p a8p va en8b en8 vdd vss docara_switch wn=2 wp=0.42
xh8n a8n va en8b en8 vdd vss docara_switch wn=2 wp=0.42

* estimated wire loads
cwap ap vss 15f
cwan an vss 15f
cwa4p a4p vss 5f
cwa4n a4n vss 5f
cwa8p a8p vss 8f
cwa8n a8n vss 8f
cwop outp vss 40f
cwon outn vss 40f
cwc1p c1p vss 20f
cwc1n c1n vss 20f

.ends docara_network
