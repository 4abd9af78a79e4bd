noise: integrator front end in its closed loop, modulator linearised, input shorted

* The comparators, ctrl and bridges are replaced by their averaged gain, VBAT over the triangle's
* peak to peak on each side, so .noise can close the loop. The figure is an estimate of the channel's
* idle noise: the switching stage's own noise and the sampling of the ripple are not in it.
.param vtp=0.7

* supplies and reference
Vdda vdda 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source vref 100
Vcm vcm 0 0.9

* inputs shorted through the 1 kohm sources
Vincm incm 0 dc 0.9 ac 1
Rsourcep incm inp 1k
Rsourcen incm inn 1k

* run state, hold released
Vhold hold 0 0

* 10 uA bias through a pmos mirror, as in ota_loop
Ibias bias_ref 0 10u
XMbiasref bias_ref bias_ref vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbiasout iota bias_ref vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* front end
xdut vdda 0 vip vin vop von vcm iota ota
xnet inp inn vip vin vop von outp outn vref hold vdda 0 loopnet
XCloadp vop 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadn von 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* averaged BD modulator, each output's mean is VBAT times its duty
Emodp outp 0 vol='{vbat}*(0.5 + (v(vop) - 0.9)/{vtp})'
Emodn outn 0 vol='{vbat}*(0.5 + (v(von) - 0.9)/{vtp})'

.control
option bypass=0
op
print v(outp)-v(outn) v(vop) v(von)

noise v(outp,outn) Vincm dec 20 20 20k 1
setplot noise2
set filetype=binary
write noise_total.raw all
let out_uv = onoise_total*1e6
print out_uv
setplot noise1
* output density at 20 Hz, 200 Hz, 1 kHz and 20 kHz (points 0, 20, 34 and 60 of 20 a decade)
let density_nv = onoise_spectrum*1e9
let d20_nv = density_nv[0]
let d200_nv = density_nv[20]
let d1k_nv = density_nv[34]
let d20k_nv = density_nv[60]
print d20_nv d200_nv d1k_nv d20k_nv
.endc
.end
