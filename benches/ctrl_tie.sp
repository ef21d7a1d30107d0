Docara select logic from tie cells: levels at the deck's gain
.include spice/docara_ctrl_tie.spice
.param gain=4

vsupply vdd 0 {vdd}
vclk clk 0 0
vrst rst_n 0 {vdd}
vgain1 gain1 0 {gain == 8 ? vdd : 0}
vgain0 gain0 0 {gain == 2 ? vdd : 0}

cen4 en4 0 50f
cen4b en4b 0 50f
cen8 en8 0 50f
cen8b en8b 0 50f
ccomp8 comp8 0 50f
ccomp8b comp8b 0 50f
cready ready 0 50f

xctrl vdd 0 clk rst_n gain1 gain0 en4 en4b en8 en8b comp8 comp8b ready docara_ctrl

.control
set num_threads=1
op
let en4_v = v(en4)
let en4b_v = v(en4b)
let en8_v = v(en8)
let en8b_v = v(en8b)
let comp8_v = v(comp8)
let comp8b_v = v(comp8b)
let ready_v = v(ready)
echo "en4_v = $&en4_v"
echo "en4b_v = $&en4b_v"
echo "en8_v = $&en8_v"
echo "en8b_v = $&en8b_v"
echo "comp8_v = $&comp8_v"
echo "comp8b_v = $&comp8b_v"
echo "ready_v = $&ready_v"
let gain_code_v = v(gain1) + v(gain0)/2
echo "gain_code_v = $&gain_code_v"

* the same subcircuit after alterparam and reset, at each gain
foreach setting 2 4 8
  alterparam gain = $setting
  reset
  op
  let code = 4*(v(en4) gt 0.9) + 2*(v(en8) gt 0.9) + (v(comp8) gt 0.9)
  echo "tie_code_$setting = $&code"
end
.endc
.end
