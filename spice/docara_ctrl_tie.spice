* docara_ctrl from the kit's tie cells: static levels of the deck's gain parameter
* The enables follow .param gain (2, 4 or 8) and ready is tied high, for benches
* where the select logic does not act. clk, rst_n, gain1 and gain0 go nowhere.
* conb_1 pins: VGND VNB VPB VPWR HI LO
.subckt docara_ctrl vdd vss clk rst_n gain1 gain0 en4 en4b en8 en8b comp8 comp8b ready
.if (gain == 8)
xen4 vss vss vdd vdd en4 en4b sky130_fd_sc_hd__conb_1
xen8 vss vss vdd vdd en8 en8b sky130_fd_sc_hd__conb_1
xcomp8 vss vss vdd vdd comp8 comp8b sky130_fd_sc_hd__conb_1
.elseif (gain == 2)
xen4 vss vss vdd vdd en4b en4 sky130_fd_sc_hd__conb_1
xen8 vss vss vdd vdd en8b en8 sky130_fd_sc_hd__conb_1
xcomp8 vss vss vdd vdd comp8b comp8 sky130_fd_sc_hd__conb_1
.else
xen4 vss vss vdd vdd en4 en4b sky130_fd_sc_hd__conb_1
xen8 vss vss vdd vdd en8b en8 sky130_fd_sc_hd__conb_1
xcomp8 vss vss vdd vdd comp8b comp8 sky130_fd_sc_hd__conb_1
.endif
xready vss vss vdd vdd ready ready_low sky130_fd_sc_hd__conb_1
.ends docara_ctrl
