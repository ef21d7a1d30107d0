Docara accuracy: offset, held gain, first sample after a jump, sampled CMRR
.param gain=4
.include benches/stage.inc
.include benches/setting.inc
.include spice/docara_ctrl_tie.spice
vsupply vdd 0 {vdd}
vgainvalue gainvalue 0 {gain}
.param reset_release=100n

* The common-mode gain moves the held output by a few uV over the 100 mV step. At the
* default reltol the two held levels carry errors of about 1 uV each, so tighten it;
* 3e-4 reads the mismatch samples as 1e-4 does (design notes, Benches).
.option reltol=3e-4

* cycle c samples what is applied at 100(c-1)+60 ns
*   cycles  0-5   zero, 0.9 V common mode        offset at 600 ns
*   cycles  6-9   minus full scale               held at 1000 ns
*   cycles 10-14  plus full scale                first at 1100 ns, held at 1500 ns
*   cycles 15-22  zero, 0.85 V common mode       held at 2300 ns
*   cycles 23-30  zero, 0.95 V common mode       first at 2400 ns, held at 3100 ns
* full scale is 1 Vpp differential over the gain
.param full=0.5/gain
vsrcp srcp 0 pwl(0 0.9 560n 0.9 561n {0.9-full/2} 960n {0.9-full/2} 961n {0.9+full/2}
+ 1460n {0.9+full/2} 1461n 0.85 2260n 0.85 2261n 0.95)
vsrcn srcn 0 pwl(0 0.9 560n 0.9 561n {0.9+full/2} 960n {0.9+full/2} 961n {0.9-full/2}
+ 1460n {0.9-full/2} 1461n 0.85 2260n 0.85 2261n 0.95)

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

.param cmfb_settled=0.7
.ic v(xdut.vcm)=0.9 v(xdut.ap)=0.5 v(xdut.an)=0.5 v(xdut.cmfb)={cmfb_settled} v(outp)=0.9 v(outn)=0.9
+ v(xdut.xnetwork.c3p)=0.5 v(xdut.xnetwork.c3n)=0.5 v(xdut.xnetwork.c2p)=0.9 v(xdut.xnetwork.c2n)=0.9

.control
set num_threads=1

* The CMFB node settles within about 15 mV of vbp, because the output sources run
* at the bias unit's current density. The CMFB's own reference is no preset: it
* follows the first stage, which a free or preset operating point can leave at a
* rail under mismatch.
op
let vbp_op = v(xdut.vbp)
let gain_op = v(gainvalue)
set gain_set = $&gain_op
alterparam cmfb_settled = $&vbp_op
reset
save v(vdd) v(outp) v(outn)
* the time step follows the truncation error, up to 1 ns on the held levels
tran 0.2n 3101n 0 1n
let vdiff = v(outp) - v(outn)

meas tran vout_zero find vdiff at=600n
meas tran vout_neg find vdiff at=1000n
meas tran vout_first find vdiff at=1100n
meas tran vout_pos find vdiff at=1500n
meas tran vout_cmlo find vdiff at=2300n
meas tran vout_cmfirst find vdiff at=2400n
meas tran vout_cmhi find vdiff at=3100n

* output common mode on the held zero level
let vcommon = (v(outp) + v(outn))/2
meas tran vcommon_zero find vcommon at=600n
let out_cm_err_mv = 1000*(vcommon_zero - 0.9)
echo "out_cm_err_mv = $&out_cm_err_mv"

* input-referred offset at the selected gain, and gain on held levels (the full-scale
* input steps an exact stage by 1 V at every gain)
let offset_mv = 1000*vout_zero/$gain_set
let gain_err_pct = 100*((vout_pos - vout_neg) - 1)
echo "offset_mv = $&offset_mv"
echo "gain_err_pct = $&gain_err_pct"

* first sample after the minus-to-plus jump, against the same level four cycles on
let first_sample_err_pct = 100*(vout_first - vout_pos)
echo "first_sample_err_pct = $&first_sample_err_pct"

* common-mode to differential gain, read after node A has recovered and on the first sample
let cm_gain = (vout_cmhi - vout_cmlo)/0.1
let cm_gain_first = (vout_cmfirst - vout_cmlo)/0.1
let cmrr_db = 20*log10($gain_set/abs(cm_gain))
let cmrr_first_db = 20*log10($gain_set/abs(cm_gain_first))
echo "cmrr_db = $&cmrr_db"
echo "cmrr_first_db = $&cmrr_first_db"
.endc
.end
