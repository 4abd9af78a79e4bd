ota_cm: integrator OTA differential gain against input common mode, in its feedback network

.param vcmin=1.25

* supplies and reference
Vdda vdda 0 {vdd}
Vidd vdda vdda_ota 0
Vbridge bridge 0 {vbat/2}
Vref vref_source 0 0.9
Rref vref_source vref 100
Vcm vcm_source 0 0.9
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

* loop broken at both OTA inputs, whose common mode is set here in place of the network's
* A bench servo behind the break centres the outputs at DC, so the sweep sees the OTA alone.
Eservop servop 0 vol='vcmin - 0.5*(v(vop) - v(von))'
Eservon servon 0 vol='vcmin + 0.5*(v(vop) - v(von))'
Lbreakp servop gatep 1e9
Lbreakn servon gaten 1e9
Cinjectp injectp gatep 1
Cinjectn injectn gaten 1
Vinjectp injectp 0 dc 0 ac 0.5
Vinjectn injectn 0 dc 0 ac 0.5 180

.control
let bad = 0
let dc_db = vector(17)*0
let band_db = vector(17)*0
let k = 0
foreach c 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65
  alterparam vcmin = $c
  reset
  * reset brings back the deck's options, and bypass=1 lets the operating point settle in a
  * wrong state, so it goes off again before each sweep
  option bypass=0
  ac dec 10 1 100k
  let gain_db = db((v(vop) - v(von)) / (v(gatep) - v(gaten)))
  let g1 = -999
  let g2 = -999
  meas ac g1 find gain_db at=1
  meas ac g2 find gain_db at=10k
  if g1 < -900 | g2 < -900
    let bad = 1
  end
  let dc_db[k] = g1
  let band_db[k] = g2
  echo "input cm $c V: gain $&g1 dB at 1 Hz, $&g2 dB at 10 kHz"
  let k = k + 1
end

* deviation from the gain at 1.25 V over 0.90 to 1.60 V
if bad > 0
  echo "ota_cm: a gain could not be measured, so no figure is printed"
else
  let mid = 8
  let dev_dc = 0
  let dev_band = 0
  let k = 1
  while k < 16
    let dev_dc = max(dev_dc, abs(dc_db[k] - dc_db[mid]))
    let dev_band = max(dev_band, abs(band_db[k] - band_db[mid]))
    let k = k + 1
  end
  let gain_mid_db = band_db[mid]
  let gain_dev_db = dev_band
  let gain_dc_dev_db = dev_dc
  let gain_low_db = band_db[0]
  let gain_high_db = band_db[16]
  echo "gain_mid_db = $&gain_mid_db"
  echo "gain_dev_db = $&gain_dev_db"
  echo "gain_dc_dev_db = $&gain_dc_dev_db"
  echo "gain_085_db = $&gain_low_db"
  echo "gain_165_db = $&gain_high_db"
end
.endc

.end
