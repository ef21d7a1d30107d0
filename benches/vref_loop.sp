Docara reference loop: the bandgap's amplifier loop opened at g by double injection
.include spice/docara_vref.spice

vsupply vdd 0 {vdd}

* amplifier and core placed apart, with the probes between the amplifier output and the mirror gates
xamp vdd 0 na nb g nbias docara_vref_amp
xcore vdd 0 vcm va gate na nb nbias docara_vref_core
vprobe g gate dc 0 ac 0
iprobe 0 gate dc 0 ac 0

* The reference has a second DC solution with the amplifier tail collapsed; start near the working one.
.nodeset v(na)=0.7 v(nb)=0.7 v(g)=0.85 v(xamp.nt)=0.2 v(vcm)=0.9 v(va)=0.5

.control
set num_threads=1
set op_ok = 0

* operating point: vcm and va within 20 mV
op
let check = (abs(v(vcm) - 0.9) lt 20m) * (abs(v(va) - 0.5) lt 20m)
if check
  set op_ok = 1
end

* voltage injection, then current injection
alter vprobe acmag=1
ac dec 20 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1g
let fb_volt1 = ac1.v(g)
let fb_volt2 = ac2.v(g)
let probe_cur1 = ac1.i(vprobe)
let probe_cur2 = ac2.i(vprobe)
let det = (fb_volt2*probe_cur1 - (fb_volt1 - 1)*probe_cur2)
let forward = (fb_volt2*probe_cur1 - fb_volt1*probe_cur2)/det
let z_return = ((fb_volt1 - 1)*fb_volt2 - fb_volt2*fb_volt1)/det
let z_load = (fb_volt1 - 1)/probe_cur1
let loop_gain = -forward*z_load/(z_load + z_return)
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let last = length(loop_mag) - 1
let dc_db = db(loop_mag[0])

* a crossing needs gain above 1 at the low end and below 1 at the top
let crossing = (loop_mag[0] gt 1) * (loop_mag[last] lt 1)
if crossing
  meas ac f_cross when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=$&f_cross
  let vref_pm_deg = 180 + phase_cross
  let vref_ugf_khz = f_cross/1e3
  if $op_ok eq 1
    echo "vref_pm_deg = $&vref_pm_deg"
    echo "vref_ugf_khz = $&vref_ugf_khz"
    echo "vref_loop_db = $&dc_db"
  else
    echo "reference operating point off by more than 20 mV: no margin"
  end
else
  echo "no 0 dB crossing of the reference loop: no margin"
end
.endc
.end
