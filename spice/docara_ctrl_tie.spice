* docara_ctrl stand-in: the setting's levels decoded from the gain pins, ready tied high
* ngspice 45 loses the order of the kit's model parameters once a deck holds any .if
* block, so the levels are decoded from gain1 and gain0 (which every deck drives from
* its gain parameter) instead of chosen with .if. Codes are taken at once, without the
* synchroniser.

.subckt docara_ctrl vdd vss clk rst_n gain1 gain0 en4 en4b en8 en8b comp8 comp8b ready

* pin inverses
xgain1n gain1 vss vss vdd vdd gain1n sky130_fd_sc_hd__inv_1
xgain0n gain0 vss vss vdd vdd gain0n sky130_fd_sc_hd__inv_1

* gain two (01) takes out the a4 group
xen4b gain0n gain1 vss vss vdd vdd en4b sky130_fd_sc_hd__nor2_1
xen4 en4b vss vss vdd vdd en4 sky130_fd_sc_hd__inv_1

* gain eight (10) adds the a8 group and selects the smaller Miller capacitors
xen8 gain1n gain0 vss vss vdd vdd en8 sky130_fd_sc_hd__nor2_1
xen8b en8 vss vss vdd vdd en8b sky130_fd_sc_hd__inv_1
xcomp8 gain1n gain0 vss vss vdd vdd comp8 sky130_fd_sc_hd__nor2_1
xcomp8b comp8 vss vss vdd vdd comp8b sky130_fd_sc_hd__inv_1

xready vss vss vdd vdd ready unused sky130_fd_sc_hd__conb_1

.ends docara_ctrl
