Docara loop: differential and common-mode loop gains in evaluation, differential in sampling
.param gain=4
.include benches/held.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Loop gain by double injection at each probe: a voltage run and a current run give
* the forward gain and both port impedances, so the loading at the break is kept.
* Each loop names its probes and the node on the return side of its break.
set names = ( dm cm first sampling )
foreach index 1 2 3 4
  set loop = $names[$index]
  if $index eq 4
    alterparam sampling=1
    reset
  end

  * operating point: outputs at vcm, node A at va, within 20 mV
  op
  let out_common = (v(outp) + v(outn))/2
  let check = (abs(out_common - v(vcm)) lt 20m) * (abs(v(outp) - v(outn)) lt 20m)
  + * (abs(v(ap) - v(va)) lt 20m) * (abs(v(an) - v(va)) lt 20m)
  set op_ok = $&check

  * Differential loops inject in antiphase on both sides of node A and read half the
  * difference, so common mode that a drawn asymmetry makes stays out of the figure.
  set vprobes = ( vprobep vproben )
  set iprobes = ( iprobep iproben )
  set node = ap
  set other = an
  if $index eq 2
    set vprobes = ( vprobecm )
    set iprobes = ( iprobecm )
    set node = cmfb
  end
  if $index eq 3
    set vprobes = ( vprobefirst )
    set iprobes = ( iprobefirst )
    set node = cmsense
  end

  alter $vprobes[1] acmag=1
  if $#vprobes eq 2
    alter $vprobes[2] acmag=1
    alter $vprobes[2] acphase=180
  end
  ac dec 20 1k 10g
  let fb_volt1 = v($node)
  let probe_cur1 = i($vprobes[1])
  if $#vprobes eq 2
    let fb_volt1 = (v($node) - v($other))/2
    let probe_cur1 = (i($vprobes[1]) - i($vprobes[2]))/2
  end
  set voltage_run = $curplot
  alter $vprobes[1] acmag=0
  if $#vprobes eq 2
    alter $vprobes[2] acmag=0
  end

  alter $iprobes[1] acmag=1
  if $#iprobes eq 2
    alter $iprobes[2] acmag=1
    alter $iprobes[2] acphase=180
  end
  ac dec 20 1k 10g
  let fb_volt2 = v($node)
  let probe_cur2 = i($vprobes[1])
  if $#vprobes eq 2
    let fb_volt2 = (v($node) - v($other))/2
    let probe_cur2 = (i($vprobes[1]) - i($vprobes[2]))/2
  end
  let fb_volt1 = {$voltage_run}.fb_volt1
  let probe_cur1 = {$voltage_run}.probe_cur1
  alter $iprobes[1] acmag=0
  if $#iprobes eq 2
    alter $iprobes[2] acmag=0
  end

  let det = fb_volt2*probe_cur1 - (fb_volt1 - 1)*probe_cur2
  let forward = (fb_volt2*probe_cur1 - fb_volt1*probe_cur2)/det
  let z_return = ((fb_volt1 - 1)*fb_volt2 - fb_volt2*fb_volt1)/det
  let z_load = (fb_volt1 - 1)/probe_cur1
  let loop_gain = -forward*z_load/(z_load + z_return)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  wrdata loop_{$loop}.dat loop_mag loop_phase
  let dc_gain_db = db(loop_mag[0])
  meas ac f_cross_$loop when loop_mag=1 fall=1
  meas ac phase_cross_$loop find loop_phase at=f_cross_$loop
  let pm_raw = 180 + phase_cross_$loop
  let pm = pm_raw - 360*floor((pm_raw + 180)/360)
  let ugf = f_cross_$loop/1e6

  * a wrong operating point or no 0 dB crossing prints no margin
  if $op_ok eq 1
    echo "pm_{$loop}_deg = $&pm"
    echo "ugf_{$loop}_mhz = $&ugf"
    echo "loop_{$loop}_dc_db = $&dc_gain_db"
  else
    echo "operating point off by more than 20 mV: no margin for the $loop loop"
  end
end
.endc
.end
