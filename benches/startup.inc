* Docara start-up testbench: supply ramp, clock, reset and the start-up measure

* KLU ran these whole-stage decks in a half to four fifths of the sparse solver's time,
* most where the select logic's gate netlist is in (design notes, Benches)
.option klu

* 1 us supply ramp; the clock driver swings with the supply
vsupply vdd 0 pwl(0 0 1u {vdd})
vclkunit clkunit 0 pulse(0 1 50n 0.2n 0.2n 49.8n 100n)
bclk clksrc 0 v = v(vdd)*v(clkunit)

* reset held through the ramp and released on the falling clk edge at 1.1 us
.param reset_release=1100n

* half-scale input (+62.5 mV differential at gain four)
vsrcp srcp 0 {0.9 + 0.125/gain}
vsrcn srcn 0 {0.9 - 0.125/gain}

.control
set num_threads=1
save v(outp) v(outn)

* 100 ns output points fall on the clock's falling edges, where the converter samples
tran 100n 8u 0 1n
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn))/2
let last = length(vdiff) - 1
let dfinal = vdiff[last]
let cfinal = vcommon[last]

* the last sample still off by 1 mV differential or 10 mV common mode; a stage that
* has not stayed inside for the last 2 us has not shown that it started, so no figure
let outside = (abs(vdiff - dfinal) gt 1m) + (abs(vcommon - cfinal) gt 10m)
let last_outside = vecmax((outside gt 0)*vector(length(vdiff)))
if last_outside lt (last - 20)
  let start_us = 1e6*time[last_outside + 1]
  echo "start_us = $&start_us"
else
  echo "output still moving in the last 2 us: no start-up time"
end
echo "vdiff_final = $&dfinal"
echo "vcommon_final = $&cfinal"
.endc
