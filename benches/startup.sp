Docara startup: supply ramp from zero with the clock running and the select logic in reset
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl.spice
.include benches/startup.inc
.end
