* Docara two-stage OTA: folded cascode, then a class-A common-source stage a side
* nf gives the drawn fingers; devices that must ratio share a finger width, because
* the kit's models bin on it (a 4 um NMOS carries 18 % less per um than an 80 um one
* at ss_cold).

.subckt docara_ota vdd vss inp inn outp outn ctrl cmref cmsense cmload vbp vbpc vbnc vbn
+ comp8 comp8b

* tail, 714 uA at tt on vbp
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=420 l=1 nf=28 ad=121.8 as=121.8 pd=840.58 ps=840.58

* input pair, 357 uA a side at tt; it sets the 41.5 MHz crossover at ss_hot on
* 1.33 pF (extracted core, gain four)
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=58 as=58 pd=400.58 ps=400.58
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=58 as=58 pd=400.58 ps=400.58

* sinks, 495 uA a side at tt on vbn
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58

* NMOS cascodes, 138 uA at tt; short so the fold pole stays far above the crossover
xncasp firstp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xncasn firstn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* PMOS cascodes, 138 uA at tt
xpcasp firstp vbpc loadp vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=7 ad=20.3 as=20.3 pd=140.58 ps=140.58
xpcasn firstn vbpc loadn vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=7 ad=20.3 as=20.3 pd=140.58 ps=140.58

* PMOS loads, 138 uA at tt, on the first stage's own common-mode loop (5 : 1 to its diode)
xloadp loadp cmload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
xloadn loadn cmload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58

* output drivers, 445 uA a side at tt
xdrvp outp firstn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdrvn outn firstp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58

* output sources on the CMFB control, 445 uA a side at tt
xsrcp outp ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=69.6 as=69.6 pd=480.58 ps=480.58
xsrcn outn ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=69.6 as=69.6 pd=480.58 ps=480.58

* Miller compensation, 1.33 pF a side in two parts. At gain eight (comp8 high) the 0.52 pF
* part is switched out, because beta in evaluation falls to 0.10 and the whole capacitor
* would put the crossover near 24 MHz at ss_hot. Each part has its own poly nulling
* resistor (970 Ohm on 0.81 pF, 1330 Ohm plus the switch on 0.52 pF, tt), well above 1/gm2.
* The zero is placed low on purpose: S4 costs the gain-two loop 14 deg at ss_cold, and the
* zero wins back 3.3 deg of it. A lower zero lifts the gain-two sampling crossover at
* ss_cold further into the pole of S5, so the sizes stop here (extracted core).
xzp firstn zp sky130_fd_pr__res_generic_po w=1 l=19
xzn firstp zn sky130_fd_pr__res_generic_po w=1 l=19
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Switched part. The switch sits at the first-stage end, which rests at 0.74 to 0.79 V
* and moves only by the output over the second stage's gain, so the output swing never
* reaches it. Measured there: 84 Ohm at tt, 220 Ohm at ss_hot, 390 Ohm at ss_cold and
* 42 Ohm at ff_cold, well under the 1120 Ohm beside it. The PMOS only helps at ss_cold.
xcompp firstn comp8b zsp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcompn firstp comp8b zsn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcompbp firstn comp8 zsp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcompbn firstp comp8 zsn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzsp zsp zp8 sky130_fd_pr__res_generic_po w=1 l=26
xzsn zsn zn8 sky130_fd_pr__res_generic_po w=1 l=26
xcc8p zp8 outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc8n zn8 outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* CMFB reference: one driver finger on each first-stage output into three source
* fingers. The CMFB then holds the sources where they carry what the drivers draw at
* the first stage's actual common mode, so that loop's residual error stays off the
* output common mode.
xrefp cmref firstp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrefn cmref firstn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrefd cmref cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* first-stage common-mode target: one driver finger at an eighth of the branch current
xrsrc replica vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrdrv replica replica vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* First-stage common-mode loop: two pairs compare each output with the replica.
* Its diode (cmsense) and the load gates (cmload) are joined one level up, so a
* bench can open this loop as it opens the CMFB loop.
xsensep senseside firstp sensetp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsenserp cmsense replica sensetp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsensen senseside firstn sensetn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsensern cmsense replica sensetn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsenstp sensetp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsenstn sensetn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmdiode cmsense cmsense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The other half of each pair drains into a diode of its own, not vdd, because at
* L = 0.5 a 0.6 V difference in drain voltage moved the loop's balance by 15 to
* 25 mV through DIBL.
xsidediode senseside senseside vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends docara_ota
