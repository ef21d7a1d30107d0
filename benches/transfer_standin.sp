Docara transfer with the select logic's stand-in, for the gain rows at gains two and eight
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl_tie.spice
.include benches/transfer.inc
.end
