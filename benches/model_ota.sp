Docara model parameters: the core's OTA open loop, gain against output level, bandwidth, slew
.param gain=4
.include spice/docara_core.spice
.include spice/docara_bias.spice

vsupply vdd 0 {vdd}
bibias vdd ibias i = 20u*tanh((v(vdd) - v(ibias))/50m)
xbias vdd 0 ibias vbp vbpc vbnc vbn docara_bias
vcm vcm 0 0.9

* phases held in evaluation, so the CMFB's capacitors load the outputs as they do then
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* node A common mode, the servoed differential input, an overdrive step and the AC drive
vinput_cm input_cm 0 0.5
vtarget target 0 0
vstep step 0 dc 0 pwl(0 0 10n 0 10.1n 0.2 60n 0.2 60.1n -0.2 110n -0.2)
binp inp_dc 0 v = v(input_cm) + (v(servo_diff) + v(step))/2
binn inn_dc 0 v = v(input_cm) - (v(servo_diff) + v(step))/2
vacp inp inp_dc dc 0 ac 0.5
vacn inn inn_dc dc 0 ac 0.5 180
xcore vdd 0 inp inn outp outn cmfb ctrl firstcm firstcm vbp vbpc vbnc vbn
+ phi1 phi1b phi2 phi2b vcm comp8 comp8b docara_core

* compensation select of the setting
vcomp8 comp8src 0 {gain == 8 ? vdd : 0}
vcomp8b comp8bsrc 0 {gain == 8 ? 0 : vdd}
rcomp8 comp8src comp8 200
rcomp8b comp8bsrc comp8b 200
rcmfb cmfb vbp 1g

* Slow servos hold the differential output at its target and the common mode at 0.9 V;
* they are open above 10 Hz and hold their value through the transient.
bdiff_error diff_error 0 v = 10*(v(target) - v(outp) + v(outn))
rdiff diff_error servo_diff 1g
cdiff servo_diff 0 1
bcm_error cm_error 0 v = v(vbp) + 100*((v(outp) + v(outn))/2 - 0.9)
rcm cm_error ctrl 1g
ccm ctrl 0 1

* the stage's evaluation load on each output
cloadp outp 0 2.4p
cloadn outn 0 2.4p

.control
set num_threads=1

* gain and input offset at each output level, each operating point checked
set levels = ( -1.0 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1.0 )
set names = ( m100 m075 m050 m025 p000 p025 p050 p075 p100 )
foreach index 1 2 3 4 5 6 7 8 9
  set level = $levels[$index]
  set name = $names[$index]
  alter vtarget dc=$level
  op
  let level_v = $level
  let check = (abs(v(outp) - v(outn) - level_v) lt 1m) * (abs((v(outp) + v(outn))/2 - 0.9) lt 5m)
  let input_needed = v(servo_diff)
  let output_reached = v(outp) - v(outn)
  set level_ok = $&check
  set input_needed = $&input_needed
  set output_reached = $&output_reached
  ac lin 1 10 10
  let gain = mag(v(outp, outn))
  if $level_ok eq 1
    echo "gain_$name = $&gain"
    echo "input_$name = $input_needed"
    echo "output_$name = $output_reached"
  else
    echo "operating point off at $level"
  end
end
alter vtarget dc=0

* mid-scale bandwidth: gain-bandwidth from the -20 dB/decade part, second pole where
* the phase reaches -135 degrees, input capacitance a side
op
ac dec 20 10 10g
let gain_mag = mag(v(outp, outn))
let gain_phase = 180/pi*cph(v(outp, outn))
meas ac gain_2meg find gain_mag at=2e6
let gbw_hz = gain_2meg*2e6
meas ac p2_hz when gain_phase=-135
let cin_side = abs(imag(i(vacp)))/(2*pi*frequency*0.5)
meas ac cin_f find cin_side at=1e6
echo "gbw_hz = $&gbw_hz"
echo "p2_hz = $&p2_hz"
echo "cin_f = $&cin_f"

* overdrive: the fastest differential slope, and each output's limits
tran 0.05n 110n
let vdiff = v(outp) - v(outn)
let slope = abs(deriv(vdiff))/1e9
meas tran slew_rise max slope from=10n to=60n
meas tran slew_fall max slope from=60n to=110n
meas tran outp_high find v(outp) at=59n
meas tran outn_low find v(outn) at=59n
meas tran outp_low find v(outp) at=109n
meas tran outn_high find v(outn) at=109n
echo "slew_rise_v_per_ns = $&slew_rise"
echo "slew_fall_v_per_ns = $&slew_fall"
echo "out_high_p = $&outp_high"
echo "out_high_n = $&outn_high"
echo "out_low_p = $&outp_low"
echo "out_low_n = $&outn_low"
.endc
.end
