PWM comparator input offset at three input common modes, DC trip point

.param cm=0.9

* supplies and reference
vdd vdda 0 {vdd}
ven en 0 {vdd}
vrf vrs 0 0.9
rrf vrs vref 10k

* bias, with the other outputs loaded as in the channel
xbias vdda 0 en vref iota itri icmp_p icmp_n bias
xtl itri itri 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as trigen's reference diode
xol iota iota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=7.9 ps=7.9 $ a diode as the OTA's bias input
xnl icmp_n icmp_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=7.9 ps=7.9 $ as the other comparator's xnb

* inn sits at the common mode and inp is swept about it through 1 kohm on each side
vcm rn 0 {cm}
vdiff rp rn 0
rp rp inp 1k
rn rn inn 1k

xdut vdda 0 inp inn out icmp_p cmp
cout out 0 20f

.control
* Each coarse sweep runs from inp well below inn to well above, and the output rises once. A fine
* sweep in 0.2 mV steps over 4 mV around that crossing then gives the trip point.
let bad = 0
let offsets = vector(3)
let index = 0
foreach c 0.35 0.9 1.45
  alterparam cm = $c
  reset
  option bypass=0
  dc vdiff -40m 40m 2m
  let half = v(vdda)[0]/2
  let coarse = -1
  meas dc coarse when v(out)=half rise=1
  let high = v(out)[length(v(out)) - 1]
  * a missing crossing leaves coarse at -1, and an output that never rose reads low at the end
  if coarse < -0.04
    let bad = 1
    let coarse = 0
  end
  if high < half
    let bad = 1
  end
  let from = coarse - 2m
  let to = coarse + 2m
  dc vdiff $&from $&to 0.2m
  let half = v(vdda)[0]/2
  let trip = -1
  meas dc trip when v(out)=half rise=1
  if trip < -0.04
    let bad = 1
  end
  let offset = trip*1e3
  let offsets[index] = offset
  echo "cm $c V: offset $&offset mV"
  let index = index + 1
end

if bad > 0
  echo "cmp_offset: a trip point was not found, so no figure is printed"
else
  let offset_035_mv = offsets[0]
  let offset_090_mv = offsets[1]
  let offset_145_mv = offsets[2]
  echo "offset_035_mv = $&offset_035_mv"
  echo "offset_090_mv = $&offset_090_mv"
  echo "offset_145_mv = $&offset_145_mv"
end
.endc
.end
