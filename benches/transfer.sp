Docara transfer: 16-level staircase, each level held two cycles, with the select logic's gate netlist
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl.spice
.include benches/transfer.inc
.end
