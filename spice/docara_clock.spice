* docara_clock: cross-coupled NAND two-phase clock with early phases and complements

.subckt docara_clock vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb

* input buffer
Xclkn_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate on the 200 ohm source
Xclkn_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 for a mid-supply trip
Xclkp_p clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclkp_n clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 NAND
Xnand1_pa nand1 clk_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand1_pb nand1 fback2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand1_na nand1 clk_n nand1_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand1_nb nand1_s fback2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xearly1_p early1 nand1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xearly1_n early1 nand1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 lead chain
Xchain1a_p chain1a early1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the early lead
Xchain1a_n chain1a early1 vss vss sky130_fd_pr__nfet_01v8 L=0.65 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xchain1b_p chain1b chain1a vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xchain1b_n chain1b chain1a vss vss sky130_fd_pr__nfet_01v8 L=0.65 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 main lines
* split1 is a NOR of early1 and its delayed copy, so phi1 falls after the lead chain but rises
* without it. The chain then delays phi2 only through the turn-off of phi1.
Xsplit1_pa split1 early1 split1_s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsplit1_pb split1_s chain1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsplit1_na split1 early1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsplit1_nb split1 chain1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv1_p inv1 split1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv1_n inv1 split1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpass1_n split1 vdd pass1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always-on gate in place of inv1, sized with pass1_p so both edges match inv1
Xpass1_p split1 vss pass1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xphi1_p phi1 pass1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 170 fF rise in 0.27 ns at ss
Xphi1_n phi1 pass1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xphi1b_p phi1b inv1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xphi1b_n phi1b inv1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 1 early lines
* clk_n is a third input, so the rising clk edge drops phi1e without waiting for the NAND.
Xegate1_pa egate1 early1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xegate1_pb egate1 inv1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xegate1_pc egate1 clk_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xegate1_na egate1 inv1 egate1_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xegate1_nb egate1_s early1 egate1_t vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xegate1_nc egate1_t clk_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xeinv1_p einv1 egate1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xeinv1_n einv1 egate1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xepass1_n egate1 vdd epass1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xepass1_p egate1 vss epass1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1e_p phi1e epass1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 50 fF rise in 0.2 ns at ss
Xphi1e_n phi1e epass1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xphi1eb_p phi1eb einv1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xphi1eb_n phi1eb einv1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 1 feedback
* Taken from the loaded phi1b, so the gap is counted from the real line and covers the buffers.
* Most of the gap is the RC of about 27 kOhm of high-sheet poly and 70 fF of gate oxide. It
* spreads less over the corners than inverter delay, so the gap that ff_cold needs costs less
* at ss_hot.
Xfback1a_p fback1a phi1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfback1a_n fback1a phi1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay1_r fback1a delay1 vss sky130_fd_pr__res_high_po w=0.35 l=28
Xdelay1_c vss delay1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfback1_p fback1 delay1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfback1_n fback1 delay1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase 2 NAND
Xnand2_pa nand2 clk_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand2_pb nand2 fback1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand2_na nand2 clk_p nand2_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand2_nb nand2_s fback1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xearly2_p early2 nand2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xearly2_n early2 nand2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 lead chain
Xchain2a_p chain2a early2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the early lead
Xchain2a_n chain2a early2 vss vss sky130_fd_pr__nfet_01v8 L=0.65 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xchain2b_p chain2b chain2a vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xchain2b_n chain2b chain2a vss vss sky130_fd_pr__nfet_01v8 L=0.65 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 main lines
Xsplit2_pa split2 early2 split2_s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsplit2_pb split2_s chain2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsplit2_na split2 early2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsplit2_nb split2 chain2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv2_p inv2 split2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv2_n inv2 split2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpass2_n split2 vdd pass2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpass2_p split2 vss pass2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xphi2_p phi2 pass2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xphi2_n phi2 pass2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xphi2b_p phi2b inv2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xphi2b_n phi2b inv2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 2 early lines
Xegate2_pa egate2 early2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xegate2_pb egate2 inv2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xegate2_pc egate2 clk_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xegate2_na egate2 inv2 egate2_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xegate2_nb egate2_s early2 egate2_t vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xegate2_nc egate2_t clk_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xeinv2_p einv2 egate2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xeinv2_n einv2 egate2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xepass2_n egate2 vdd epass2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xepass2_p egate2 vss epass2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi2e_p phi2e epass2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xphi2e_n phi2e epass2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xphi2eb_p phi2eb einv2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xphi2eb_n phi2eb einv2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 2 feedback
Xfback2a_p fback2a phi2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfback2a_n fback2a phi2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay2_r fback2a delay2 vss sky130_fd_pr__res_high_po w=0.35 l=28
Xdelay2_c vss delay2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfback2_p fback2 delay2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfback2_n fback2 delay2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends docara_clock
