PWM comparator delay against a slow and a fast input ramp

.param cmlo=0.4 cmmid=0.9 cmhi=1.4
.param slow=0.28e6 fast=5e6 swing=0.1

* supplies and reference
vdd vdda 0 {vdd}
vdc vddc 0 {vdd}
ven en 0 {vdd}
vrf vrs 0 0.9
rrf vrs vref 10k

xbias vdda 0 en vref iota itri icmp_p icmp_n bias
xtl itri itri 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* ramps through 1 kohm, slow rise and fall then fast rise and fall
.param t1=1u t2=3u t3=5u t4=6u
.param ds={2*swing/slow} df={2*swing/fast}
vramplo rlo 0 pwl(0 {cmlo-swing} {t1} {cmlo-swing} {t1+ds} {cmlo+swing} {t2} {cmlo+swing} {t2+ds} {cmlo-swing}
+ {t3} {cmlo-swing} {t3+df} {cmlo+swing} {t4} {cmlo+swing} {t4+df} {cmlo-swing})
vrampmid rmid 0 pwl(0 {cmmid-swing} {t1} {cmmid-swing} {t1+ds} {cmmid+swing} {t2} {cmmid+swing} {t2+ds} {cmmid-swing}
+ {t3} {cmmid-swing} {t3+df} {cmmid+swing} {t4} {cmmid+swing} {t4+df} {cmmid-swing})
vramphi rhi 0 pwl(0 {cmhi-swing} {t1} {cmhi-swing} {t1+ds} {cmhi+swing} {t2} {cmhi+swing} {t2+ds} {cmhi-swing}
+ {t3} {cmhi-swing} {t3+df} {cmhi+swing} {t4} {cmhi+swing} {t4+df} {cmhi-swing})
vlevlo llo 0 {cmlo}
vlevmid lmid 0 {cmmid}
vlevhi lhi 0 {cmhi}
r1 rlo plo 1k
r2 llo nlo 1k
r3 rmid pmid 1k
r4 lmid nmid 1k
r5 rhi phi 1k
r6 lhi nhi 1k

* comparators at 0.9, 0.4 and 1.4 V common mode, 20 fF logic load each
vmid vddc vdmid 0
xcmid vdmid 0 pmid nmid omid icmp_p cmp
xcmlo vddc 0 plo nlo olo icmp_n cmp
xcmhi vddc 0 phi nhi ohi iota cmp
cmid omid 0 20f
clo olo 0 20f
chi ohi 0 20f

.control
tran 0.2n 7u
let dmid = v(pmid)-v(nmid)
let dlo = v(plo)-v(nlo)
let dhi = v(phi)-v(nhi)
let half = v(vdda)[0]/2

meas tran xm1 when dmid=0 rise=1
meas tran om1 when v(omid)=half rise=1
meas tran xm2 when dmid=0 fall=1
meas tran om2 when v(omid)=half fall=1
meas tran xm3 when dmid=0 rise=2
meas tran om3 when v(omid)=half rise=2
meas tran xm4 when dmid=0 fall=2
meas tran om4 when v(omid)=half fall=2
meas tran xl1 when dlo=0 rise=1
meas tran ol1 when v(olo)=half rise=1
meas tran xl2 when dlo=0 fall=1
meas tran ol2 when v(olo)=half fall=1
meas tran xh1 when dhi=0 rise=1
meas tran oh1 when v(ohi)=half rise=1
meas tran xh2 when dhi=0 fall=1
meas tran oh2 when v(ohi)=half fall=1
meas tran imid avg i(vmid) from=2u to=2.9u

let delay_rise_mid = (om1-xm1)*1e9
let delay_fall_mid = (om2-xm2)*1e9
let delay_rise_lo = (ol1-xl1)*1e9
let delay_fall_lo = (ol2-xl2)*1e9
let delay_rise_hi = (oh1-xh1)*1e9
let delay_fall_hi = (oh2-xh2)*1e9
let delay_rise_ns = max(max(delay_rise_mid, delay_rise_lo), delay_rise_hi)
let delay_fall_ns = max(max(delay_fall_mid, delay_fall_lo), delay_fall_hi)
let delay_rise_fast_ns = (om3-xm3)*1e9
let delay_fall_fast_ns = (om4-xm4)*1e9
let idd_ua = imid*1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_cm04_ns = $&delay_rise_lo"
echo "delay_fall_cm04_ns = $&delay_fall_lo"
echo "delay_rise_cm09_ns = $&delay_rise_mid"
echo "delay_fall_cm09_ns = $&delay_fall_mid"
echo "delay_rise_cm14_ns = $&delay_rise_hi"
echo "delay_fall_cm14_ns = $&delay_fall_hi"
echo "delay_rise_fast_ns = $&delay_rise_fast_ns"
echo "delay_fall_fast_ns = $&delay_fall_fast_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
