Phase margins of the reference V-to-I loop and the triangle level servo
* supplies and reference
vdd vdda 0 {vdd}
vdb vddb 0 {vdd}
vdc vddc 0 {vdd}
ven en 0 {vdd}
vrf vrs 0 dc 0.9 ac 1
rrf vrs vref 10k

xbias vddb 0 en vref iota itri icmp_p icmp_n bias
xol iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* 400 kHz clock through 100 ohm
vck ck0 0 pulse(0 {vdd} 0.5u 1n 1n 1.249u 2.5u)
rck ck0 tri_clk 100

xtri vdda 0 tri_clk itri vref tri clk_ok trigen
xcmpp vddc 0 vref tri cmp_p icmp_p cmp
xcmpn vddc 0 vref tri cmp_n icmp_n cmp
cok clk_ok 0 5f

* 1 pC step at the start of a rising ramp
iinj 0 tri pulse(0 1u 40.5u 1n 1n 0.998u 1)

.ic v(tri)=0.9 v(xtri.lp)=0.9

.control
* V-to-I loop: xbias forces x onto its vref pin with unity feedback, so the
* closed-loop response H = v(x)/v(vref) gives the loop gain as L = H/(1-H).
ac dec 20 100 1g
let h = v(xbias.x)/v(vref)
let lg = h/(1-h)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac fu when lgdb=0
meas ac phu find lgph at=fu
let vi_pm_deg = 180 + phu

* Level servo: a 1 pC step into tri is a disturbance at the loop output, so the
* per-period mean of tri undershoots its final value by the overshoot of the
* closed loop. With zeta = -ln(os)/sqrt(pi^2+ln(os)^2) the second-order relation
* is pm = atan(2 zeta/sqrt(sqrt(1+4 zeta^4)-2 zeta^2)). An undershoot below
* 0.1 % is read as 0.1 %, where the per-period mean stops resolving it.
save v(tri)
tran 2n 120.5u 0 5n
let period = 2.5u
let n = 32
let k = 0
let means = vector(32)
while k < n
  let ta = 40.5u + k*period
  let tb = ta + period
  meas tran mk avg v(tri) from=$&ta to=$&tb
  let means[k] = mk
  let k = k + 1
end
let final = (means[28] + means[29] + means[30] + means[31])/4
let dev = means - final
let step = vecmax(dev)
let os = -vecmin(dev)/step
if os < 1e-3
  let os = 1e-3
end
let zeta = -ln(os)/sqrt(pi^2 + ln(os)^2)
let servo_pm_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let servo_os_pct = 100*os
let vi_pm_deg = ac1.vi_pm_deg
let pm_deg = vi_pm_deg
if servo_pm_deg < pm_deg
  let pm_deg = servo_pm_deg
end

echo "vi_pm_deg = $&vi_pm_deg"
echo "servo_pm_deg = $&servo_pm_deg"
echo "servo_overshoot_pct = $&servo_os_pct"
echo "pm_deg = $&pm_deg"
.endc
.end
