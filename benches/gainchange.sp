Docara gain change: the first sample after ready rises, from four to eight and from eight to two
.include benches/stage.inc
.include spice/docara_ctrl.spice

* KLU ran these whole-stage decks in a half to four fifths of the sparse solver's time,
* most where the select logic's gate netlist is in (design notes, Benches)
.option klu
vsupply vdd 0 {vdd}
.param reset_release=100n

* gain four out of reset, eight from change_to8 and two from change_to2; the pins move
* with 1 ns edges while clk is high, inside an evaluation phase
.param change_to8=10.55u change_to2=12.15u
vgain1unit gain1unit 0 pwl(0 0 {change_to8} 0 {change_to8 + 1n} 1 {change_to2} 1 {change_to2 + 1n} 0)
vgain0unit gain0unit 0 pwl(0 0 {change_to2} 0 {change_to2 + 1n} 1)
bgain1 gain1src 0 v = v(vdd)*v(gain1unit)
bgain0 gain0src 0 v = v(vdd)*v(gain0unit)

* 60 mV differential: 0.24, 0.48 and 0.12 V out at gains four, eight and two
.param input_level=0.06
vsrcp srcp 0 {0.9 + input_level/2}
vsrcn srcn 0 {0.9 - input_level/2}

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

* The stage runs for 10 us at gain four before the first change, so the CMFB node starts
* from a fixed guess rather than from an operating point of the whole stage and logic.
.ic v(xdut.vcm)=0.9 v(xdut.ap)=0.5 v(xdut.an)=0.5 v(xdut.cmfb)=0.7 v(outp)=1.02 v(outn)=0.78
+ v(xdut.xnetwork.c3p)=0.5 v(xdut.xnetwork.c3n)=0.5 v(xdut.xnetwork.c2p)=0.9 v(xdut.xnetwork.c2n)=0.9

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(vdd) v(gain1) v(gain0) v(srcp) v(srcn)
tran 1n 13.9u
let vdiff = v(outp) - v(outn)
let vinput = v(srcp) - v(srcn)
let half = v(vdd)[0]/2
meas tran vin find vinput at=1u
meas tran change8 when v(gain1)=half rise=1
meas tran change2 when v(gain0)=half rise=1

* ready rises out of reset, falls before each change and rises again after it
meas tran ready_up when v(ready)=half rise=1
meas tran ready_to8 when v(ready)=half rise=2
meas tran ready_to2 when v(ready)=half rise=3
meas tran ready_down8 when v(ready)=half fall=1

* the converter's first sample with ready high is the next falling clk edge, and the
* level is read again four cycles later
let first8 = 100n*(floor(ready_to8/100n) + 1)
let held8 = first8 + 400n
let first2 = 100n*(floor(ready_to2/100n) + 1)
let held2 = first2 + 400n
meas tran vout_first8 find vdiff at=$&first8
meas tran vout_held8 find vdiff at=$&held8
meas tran vout_first2 find vdiff at=$&first2
meas tran vout_held2 find vdiff at=$&held2

* the settled level must be read before the next change
let order = (ready_up lt change8) * (ready_to8 gt change8) * (held8 lt change2) * (ready_to2 gt change2) * (held2 lt 13.9u)
if order eq 1
  let first8_err_pct = 100*(vout_first8 - vout_held8)
  let first2_err_pct = 100*(vout_first2 - vout_held2)
  let change_err_pct = first8_err_pct
  if abs(first2_err_pct) gt abs(first8_err_pct)
    let change_err_pct = first2_err_pct
  end
  let gain8 = vout_held8/vin
  let gain2 = vout_held2/vin
  let ready_low_ns = 1e9*(ready_to8 - ready_down8)
  echo "first8_err_pct = $&first8_err_pct"
  echo "first2_err_pct = $&first2_err_pct"
  echo "change_err_pct = $&change_err_pct"
  echo "gain8 = $&gain8"
  echo "gain2 = $&gain2"
  echo "ready_low_ns = $&ready_low_ns"
else
  echo "ready did not rise between the changes: no figure"
end
.endc
.end
