Docara OTA: DC gain across the output swing, crossover, offset shift with input common mode, headroom
.include spice/docara_bias.spice
.include spice/docara_ota.spice

vsupply vdd 0 {vdd}
vota vdd vdd_ota 0
bibias vdd ibias i = 20u*tanh((v(vdd) - v(ibias))/50m)
xbias vdd 0 ibias vbp vbpc vbnc vbn docara_bias

* node A common mode, the servoed differential input and the AC drive
vinput_cm input_cm 0 0.5
vtarget target 0 0
binp inp_dc 0 v = v(input_cm) + v(servo_diff)/2
binn inn_dc 0 v = v(input_cm) - v(servo_diff)/2
vacp inp inp_dc dc 0 ac 0.5
vacn inn inn_dc dc 0 ac 0.5 180
xota vdd_ota 0 inp inn outp outn ctrl cmref firstcm firstcm vbp vbpc vbnc vbn docara_ota

* Slow servos hold the differential output at its target and the common mode at 0.9 V.
* Their 1 GOhm and 1 F filters leave them open at 10 Hz, where the gain is read.
bdiff_error diff_error 0 v = 10*(v(target) - v(outp) + v(outn))
rdiff diff_error servo_diff 1g
cdiff servo_diff 0 1
bcm_error cm_error 0 v = v(cmref) + 100*((v(outp) + v(outn))/2 - 0.9)
rcm cm_error ctrl 1g
ccm ctrl 0 1

* the stage's evaluation load on each output, for the crossover
cloadp outp 0 2.4p
cloadn outn 0 2.4p

.control
set num_threads=1

* mid scale, with the operating point checked before anything is kept
op
let check = (abs(v(outp) - v(outn)) lt 1m) * (abs((v(outp) + v(outn))/2 - 0.9) lt 5m)
set ok_mid = $&check
let tail_sd = v(vdd) - v(xota.tail)
let supply_ua = 1e6*i(vota)
set vsd_tail_v = $&tail_sd
set iota_ua = $&supply_ua
ac dec 20 10 10g
let gain = db(v(outp, outn))
let gain_low = gain[0]
set gain_mid_db = $&gain_low
let gain_mag = mag(v(outp, outn))
meas ac f_unity when gain_mag=1 fall=1
let crossover = f_unity/1e6
set ugf_mhz = $&crossover

* input offset at 0.45 V and 0.55 V input common mode
alter vinput_cm dc=0.55
op
let check = (abs(v(outp) - v(outn)) lt 1m) * (abs((v(outp) + v(outn))/2 - 0.9) lt 5m)
set ok_high = $&check
let offset_high = v(servo_diff)
set offset_high = $&offset_high
alter vinput_cm dc=0.45
op
let check = (abs(v(outp) - v(outn)) lt 1m) * (abs((v(outp) + v(outn))/2 - 0.9) lt 5m)
set ok_low = $&check
let offset_low = v(servo_diff)
set offset_low = $&offset_low
alter vinput_cm dc=0.5

* gain at +0.375 V and -0.375 V a side
alter vtarget dc=0.75
op
let check = abs(v(outp) - v(outn) - 0.75) lt 1m
set ok_pos = $&check
ac lin 1 10 10
let gain = db(v(outp, outn))
set gain_pos_db = $&gain
alter vtarget dc=-0.75
op
let check = abs(v(outp) - v(outn) + 0.75) lt 1m
set ok_neg = $&check
ac lin 1 10 10
let gain = db(v(outp, outn))
set gain_neg_db = $&gain

* nothing is printed unless every operating point is the intended one
let all_ok = $ok_mid * $ok_high * $ok_low * $ok_pos * $ok_neg
let dvos_cm_uv = 1e6*($offset_high - $offset_low)
if all_ok
  echo "gain_pos_db = $gain_pos_db"
  echo "gain_neg_db = $gain_neg_db"
  echo "gain_mid_db = $gain_mid_db"
  echo "dvos_cm_uv = $&dvos_cm_uv"
  echo "ugf_mhz = $ugf_mhz"
  echo "vsd_tail_v = $vsd_tail_v"
  echo "iota_ua = $iota_ua"
else
  echo "operating point off: $ok_mid $ok_high $ok_low $ok_pos $ok_neg"
end
.endc
.end
