ota_loop: integrator OTA in its feedback network, loop gain and CMFB loop

* supplies and reference
Vdda vdda 0 {vdd}
Vidd vdda vdda_ota 0
Vbridge bridge 0 {vbat/2}
Vref vref_source 0 0.9
Rref vref_source vref 100
Vcm vcm_source 0 dc 0.9 ac 0
Rcm vcm_source vcm 100

* channel inputs at 0.9 V common mode
Vincm incm 0 0.9
Rsourcep incm inp 1k
Rsourcen incm inn 1k

* bridge outputs held at mid-rail
Rbridgep bridge outp 1
Rbridgen bridge outn 1

* run state, hold released
Vhold hold_source 0 0
Rhold hold_source hold 100

* 10 uA bias through a pmos mirror
Ibias bias_ref 0 10u
XMbiasref bias_ref bias_ref vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbiasout iota bias_ref vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* device under test and its network
xdut vdda_ota 0 gatep gaten vop von vcm iota ota
xnet inp inn vip vin vop von outp outn vref hold vdda 0 loopnet

* comparator inputs
XCloadp vop 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadn von 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* loop broken at both OTA inputs, where the gates load the network by well under 1 %
* The tied-off bridge leaves the loop open at DC, so a bench servo behind the break centres the outputs.
Eservop servop 0 vol='v(vip) - 0.5*(v(vop) - v(von))'
Eservon servon 0 vol='v(vin) + 0.5*(v(vop) - v(von))'
Lbreakp servop gatep 1e9
Lbreakn servon gaten 1e9
Cinjectp injectp gatep 1
Cinjectn injectn gaten 1
Vinjectp injectp 0 dc 0 ac 0.5
Vinjectn injectn 0 dc 0 ac 0.5 180

.control
* bypass=1 once let the operating point settle in a wrong state at tt, so it stays off here
option bypass=0
op
let idd_ua = i(vidd)*1e6
print idd_ua

* differential loop
ac dec 40 1 1g
let vtest = v(gatep) - v(gaten)
let gain = (v(vop) - v(von)) / vtest
let gain_db = db(gain)
let loop = -(v(vip) - v(vin)) / vtest
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac a0_db find gain_db at=1
meas ac gbw when gain_db=0 fall=1
* The network has a notch near 2 kHz that can dip to 0 dB at ff, so the crossover is the last fall.
meas ac fc when loop_db=0 fall=last
meas ac phase_c find loop_phase when loop_db=0 fall=last
let gbw_mhz = gbw / 1e6
let fc_mhz = fc / 1e6
let pm_deg = 180 + phase_c
print a0_db gbw_mhz fc_mhz pm_deg

* CMFB loop
* The error pair sees only sense minus vcm, so with G from vcm to the sense node the loop gain is G / (1 - G).
alter @vinjectp[acmag] = 0
alter @vinjectn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 1 1g
let follow = v(xdut.cm_sense) / v(vcm)
let cm_loop = follow / (1 - follow)
let cm_loop_db = db(cm_loop)
let cm_loop_phase = cph(cm_loop) * 180 / pi
meas ac cm_fc when cm_loop_db=0 fall=1
meas ac cm_phase_c find cm_loop_phase when cm_loop_db=0 fall=1
let cm_fc_mhz = cm_fc / 1e6
let cm_pm_deg = 180 + cm_phase_c
print cm_fc_mhz cm_pm_deg
.endc

.end
