PWM comparator delay at the triangle's slowest relative slope, over the input common-mode range

.param cm=0.9 slow=0.28e6 fast=5e6 swing=0.1

* supplies and reference
vdd vdda 0 {vdd}
vdc vddc 0 {vdd}
ven en 0 {vdd}
vrf vrs 0 0.9
rrf vrs vref 10k

* bias, with the other outputs loaded as in the channel
xbias vdda 0 en vref iota itri icmp_p icmp_n bias
xtl itri itri 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as trigen's reference diode
xol iota iota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=7.9 ps=7.9 $ a diode as the OTA's bias input
xnl icmp_n icmp_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=7.9 ps=7.9 $ as the other comparator's xnb

* differential ramp of 2*swing about cm through 1 kohm on each side: slow up and down, then fast
.param t1=1u t2=3u t3=5u t4=6u
.param ds={2*swing/slow} df={2*swing/fast}
vrp rp 0 pwl(0 {cm-swing/2} {t1} {cm-swing/2} {t1+ds} {cm+swing/2} {t2} {cm+swing/2} {t2+ds} {cm-swing/2}
+ {t3} {cm-swing/2} {t3+df} {cm+swing/2} {t4} {cm+swing/2} {t4+df} {cm-swing/2})
vrn rn 0 pwl(0 {cm+swing/2} {t1} {cm+swing/2} {t1+ds} {cm-swing/2} {t2} {cm-swing/2} {t2+ds} {cm+swing/2}
+ {t3} {cm+swing/2} {t3+df} {cm-swing/2} {t4} {cm-swing/2} {t4+df} {cm+swing/2})
rp rp inp 1k
rn rn inn 1k

* comparator with 20 fF of logic load, its supply and bias currents measured apart
vsup vddc vdcmp 0
vib icmp_p ibin 0
xdut vdcmp 0 inp inn out ibin cmp
cout out 0 20f

.control
* every crossing starts at -1, so a measure that finds none is caught below
let bad = 0
let worst = 0
let worst_rise = 0
let worst_fall = 0
let least = 1e9
let worst_fast = 0
let idd_max = 0
let ibias_max = 0
foreach c 0.35 0.65 0.9 1.2 1.45
  alterparam cm = $c
  reset
  * Bypass moved single edges of the slow ramp by up to 6 ns, so it is turned off after each
  * reset, which reloads the shared options.
  option bypass=0
  tran 0.2n 6.5u
  let half = v(vdda)[0]/2
  let vd = v(rp) - v(rn)
  let x1 = -1
  let o1 = -1
  let x2 = -1
  let o2 = -1
  let x3 = -1
  let o3 = -1
  let x4 = -1
  let o4 = -1
  meas tran x1 when vd=0 rise=1
  meas tran o1 when v(out)=half rise=1
  meas tran x2 when vd=0 fall=1
  meas tran o2 when v(out)=half fall=1
  meas tran x3 when vd=0 rise=2
  meas tran o3 when v(out)=half rise=2
  meas tran x4 when vd=0 fall=2
  meas tran o4 when v(out)=half fall=2
  meas tran idd_hi avg i(vsup) from=2u to=2.9u
  meas tran idd_lo avg i(vsup) from=4u to=4.9u
  meas tran ibias avg i(vib) from=2u to=2.9u
  if x1 < 0 | o1 < 0 | x2 < 0 | o2 < 0 | x3 < 0 | o3 < 0 | x4 < 0 | o4 < 0
    let bad = 1
  end
  * each output edge must follow its own input crossing, not an earlier one
  if o1 < x1 - 20n | o1 > x2 | o2 < x2 - 20n | o2 > x3 | o3 < x3 - 20n | o3 > x4 | o4 < x4 - 20n
    let bad = 1
  end
  let rise = (o1 - x1)*1e9
  let fall = (o2 - x2)*1e9
  let rise_fast = (o3 - x3)*1e9
  let fall_fast = (o4 - x4)*1e9
  echo "cm $c V: rise $&rise ns, fall $&fall ns, fast rise $&rise_fast ns, fast fall $&fall_fast ns"
  let worst_rise = max(worst_rise, rise)
  let worst_fall = max(worst_fall, fall)
  let worst = max(worst_rise, worst_fall)
  let least = min(least, min(rise, fall))
  let worst_fast = max(worst_fast, max(rise_fast, fall_fast))
  let idd_max = max(idd_max, max(idd_hi, idd_lo))
  let ibias_max = max(ibias_max, ibias)
end

if bad > 0
  echo "cmp_delay: an input crossing or output edge was not found, so no figure is printed"
else
  let delay_ns = worst
  let delay_rise_ns = worst_rise
  let delay_fall_ns = worst_fall
  let delay_spread_ns = worst - least
  let delay_fast_ns = worst_fast
  let idd_ua = idd_max*1e6
  let ibias_ua = ibias_max*1e6
  echo "delay_ns = $&delay_ns"
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "delay_spread_ns = $&delay_spread_ns"
  echo "delay_fast_ns = $&delay_fast_ns"
  echo "idd_ua = $&idd_ua"
  echo "ibias_ua = $&ibias_ua"
end
.endc
.end
