Docara startup with the select logic's stand-in, for the runs over mismatch
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl_tie.spice
.include benches/startup.inc
.end
