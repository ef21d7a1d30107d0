* docara_vref: current-mode bandgap for vcm = 0.9 V and va = 0.5 V

* error amplifier, kept apart so that the vref_loop bench can open the loop at g
.subckt docara_vref_amp vdd vss na nb g nbias

* input pair, lvt because its common mode is VBE (0.55 V hot); weak inversion,
* so its offset is the threshold mismatch, which reaches vcm about 8 times
XMN1 nd nb nt vss sky130_fd_pr__nfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMN2 g na nt vss sky130_fd_pr__nfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58

* loads at the mirror's current density, so g rests where the mirror needs it;
* L = 10 keeps their pole at nd well above the loop's crossover
XMP1 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 g nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, 1 : 2 from the bias copy; W/L = 4 leaves 0.15 V of Vdsat under a 0.55 V input
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT nt nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends docara_vref_amp

* mirror, PNP core, output strings, start-up and decoupling
.subckt docara_vref_core vdd vss vcm va g na nb nbias

* Every mirror device is a 20/20 lvt unit, so all copies share one length and one
* current density. A regular pfet needs 1.35 V of |Vgs| at ss_cold. 1% of mismatch
* between the core sides moves vcm by about 4 mV, and 1% between XM2 and XM3 by 9 mV.
XM1 na g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 nb g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output copy, 4.83 units, trimmed by the last unit's width so vcm centres on 0.9 V
XM3A vcm g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3B vcm g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3C vcm g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3D vcm g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3E vcm g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.6 l=20 ad=4.814 as=4.814 pd=33.78 ps=33.78

* amplifier bias, one unit
XM4 nbias g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* g compensation, lvt PMOS caps to vdd, always inverted (about 13 pF); they move
* the crossover below the poles that the large input pair puts at na and nb
XCG1 vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCG2 vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PNPs, 1 : 8
XQ1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H vss vss ne2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 on each side, 20 units of 1 x 35 um; R1 / R0 = 10 sets the temperature slope
XR1A01 na na1 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A02 na1 na2 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A03 na2 na3 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A04 na3 na4 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A05 na4 na5 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A06 na5 na6 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A07 na6 na7 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A08 na7 na8 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A09 na8 na9 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A10 na9 na10 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A11 na10 na11 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A12 na11 na12 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A13 na12 na13 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A14 na13 na14 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A15 na14 na15 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A16 na15 na16 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A17 na16 na17 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A18 na17 na18 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A19 na18 na19 vss sky130_fd_pr__res_high_po w=1 l=35
XR1A20 na19 vss vss sky130_fd_pr__res_high_po w=1 l=35
XR1B01 nb nb1 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B02 nb1 nb2 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B03 nb2 nb3 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B04 nb3 nb4 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B05 nb4 nb5 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B06 nb5 nb6 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B07 nb6 nb7 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B08 nb7 nb8 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B09 nb8 nb9 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B10 nb9 nb10 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B11 nb10 nb11 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B12 nb11 nb12 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B13 nb12 nb13 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B14 nb13 nb14 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B15 nb14 nb15 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B16 nb15 nb16 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B17 nb16 nb17 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B18 nb17 nb18 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B19 nb18 nb19 vss sky130_fd_pr__res_high_po w=1 l=35
XR1B20 nb19 vss vss sky130_fd_pr__res_high_po w=1 l=35

* R0, two strings of 4 units in parallel for matching
XR001 nb nr1 vss sky130_fd_pr__res_high_po w=1 l=35
XR002 nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=35
XR003 nr2 nr3 vss sky130_fd_pr__res_high_po w=1 l=35
XR004 nr3 ne2 vss sky130_fd_pr__res_high_po w=1 l=35
XR005 nb nr4 vss sky130_fd_pr__res_high_po w=1 l=35
XR006 nr4 nr5 vss sky130_fd_pr__res_high_po w=1 l=35
XR007 nr5 nr6 vss sky130_fd_pr__res_high_po w=1 l=35
XR008 nr6 ne2 vss sky130_fd_pr__res_high_po w=1 l=35

* output strings, three in parallel for about 34k at vcm;
* 4 + 5 units each so va / vcm = 5 / 9 exactly
XR3AT01 vcm nat1 vss sky130_fd_pr__res_high_po w=1 l=35
XR3AT02 nat1 nat2 vss sky130_fd_pr__res_high_po w=1 l=35
XR3AT03 nat2 nat3 vss sky130_fd_pr__res_high_po w=1 l=35
XR3AT04 nat3 va vss sky130_fd_pr__res_high_po w=1 l=35
XR3AB01 va nab1 vss sky130_fd_pr__res_high_po w=1 l=35
XR3AB02 nab1 nab2 vss sky130_fd_pr__res_high_po w=1 l=35
XR3AB03 nab2 nab3 vss sky130_fd_pr__res_high_po w=1 l=35
XR3AB04 nab3 nab4 vss sky130_fd_pr__res_high_po w=1 l=35
XR3AB05 nab4 vss vss sky130_fd_pr__res_high_po w=1 l=35
XR3BT01 vcm nbt1 vss sky130_fd_pr__res_high_po w=1 l=35
XR3BT02 nbt1 nbt2 vss sky130_fd_pr__res_high_po w=1 l=35
XR3BT03 nbt2 nbt3 vss sky130_fd_pr__res_high_po w=1 l=35
XR3BT04 nbt3 va vss sky130_fd_pr__res_high_po w=1 l=35
XR3BB01 va nbb1 vss sky130_fd_pr__res_high_po w=1 l=35
XR3BB02 nbb1 nbb2 vss sky130_fd_pr__res_high_po w=1 l=35
XR3BB03 nbb2 nbb3 vss sky130_fd_pr__res_high_po w=1 l=35
XR3BB04 nbb3 nbb4 vss sky130_fd_pr__res_high_po w=1 l=35
XR3BB05 nbb4 vss vss sky130_fd_pr__res_high_po w=1 l=35
XR3CT01 vcm nct1 vss sky130_fd_pr__res_high_po w=1 l=35
XR3CT02 nct1 nct2 vss sky130_fd_pr__res_high_po w=1 l=35
XR3CT03 nct2 nct3 vss sky130_fd_pr__res_high_po w=1 l=35
XR3CT04 nct3 va vss sky130_fd_pr__res_high_po w=1 l=35
XR3CB01 va ncb1 vss sky130_fd_pr__res_high_po w=1 l=35
XR3CB02 ncb1 ncb2 vss sky130_fd_pr__res_high_po w=1 l=35
XR3CB03 ncb2 ncb3 vss sky130_fd_pr__res_high_po w=1 l=35
XR3CB04 ncb3 ncb4 vss sky130_fd_pr__res_high_po w=1 l=35
XR3CB05 ncb4 vss vss sky130_fd_pr__res_high_po w=1 l=35

* start-up
* XMS1 leaks 0.7 to 2 uA into ns; 0.42/20 lvt because the 0.42/20 regular bin fails at ss_cold.
* XMS2 pulls ns down once vcm is above an NMOS threshold, far above the 0.4 V that vcm
* reaches in the state where the PNPs carry no current.
* XMS3 (1/4) must discharge about 40 pF at g; stronger, it drives vcm far past its final value.
XMS1 ns vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 ns vcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 g ns vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm decoupling, 6 x 1.5 pF NMOS caps; 0.9 V keeps them inverted at every corner
XCCM1 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCM2 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCM3 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCM4 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCM5 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCCM6 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* va decoupling, 5 x 1.8 pF MIM; an NMOS cap at 0.5 V is depleted at ss_cold
XCVA1 va vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVA2 va vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVA3 va vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVA4 va vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVA5 va vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends docara_vref_core

.subckt docara_vref vdd vss vcm va
xamp vdd vss na nb g nbias docara_vref_amp
xcore vdd vss vcm va g na nb nbias docara_vref_core
.ends docara_vref
