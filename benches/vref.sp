Docara reference alone: vcm, va and supply current
.include spice/docara_vref.spice

vsupply vdd 0 {vdd}
xvref vdd 0 vcm va docara_vref
.nodeset v(xvref.na)=0.7 v(xvref.nb)=0.7 v(xvref.g)=0.85 v(xvref.xamp.nt)=0.2 v(vcm)=0.9 v(va)=0.5

.control
set num_threads=1
op
let vcm_mv = 1000*v(vcm)
let va_mv = 1000*v(va)
let ivref_ua = -1e6*i(vsupply)
let vcm_err_mv = vcm_mv - 900
let va_err_mv = va_mv - 500
let tail_mv = 1000*v(xvref.xamp.nt)
let vsg_mirror_mv = 1000*(v(vdd) - v(xvref.g))
let na_mv = 1000*v(xvref.na)
let nb_mv = 1000*v(xvref.nb)
echo "vcm_mv = $&vcm_mv"
echo "va_mv = $&va_mv"
echo "vcm_err_mv = $&vcm_err_mv"
echo "va_err_mv = $&va_err_mv"
echo "ivref_ua = $&ivref_ua"
echo "tail_mv = $&tail_mv"
echo "vsg_mirror_mv = $&vsg_mirror_mv"
echo "na_mv = $&na_mv"
echo "nb_mv = $&nb_mv"
.endc
.end
