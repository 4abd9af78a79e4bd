Integrators' common mode against the triangle's mean

* Bias and trigen come first, as in the channel, so that each sample draws their mismatch as
* the channel's own tone benches do with the same seed.
xbias vdda 0 en vref iota itri icmp_p icmp_n bias
xtri vdda 0 tri_clk itri vref tri clk_ok tri_cm trigen

* supplies and reference
vdd vdda 0 {vdd}
ven en 0 {vdd}
vrf vrs 0 0.9
rrf vrs vref 10k

* 400 kHz clock through 100 ohm
vck ck0 0 pulse(0 {vdd} 0.5u 1n 1n 1.249u 2.5u)
rck ck0 tri_clk 100
cok clk_ok 0 5f

* integrator OTA in its network, bridge outputs held at their mean, hold on
vbr bridge 0 {vbat/2}
rbrp bridge outp 1
rbrn bridge outn 1
vincm incm 0 0.9
rinp incm inp 1k
rinn incm inn 1k
vhold hold 0 {vdd}
xnet inp inn vip vin vop von outp outn vref hold vdda 0 loopnet
xota vdda 0 vip vin vop von tri_cm iota ota

* comparator bias and inputs, wire
xlcp icmp_p icmp_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
xlcn icmp_n icmp_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
xclp vop 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcln von 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwt tri 0 50f
cwc tri_cm 0 40f

.ic v(tri)=0.83 v(xtri.lp)=0.9

.control
option bypass=0
save v(tri) v(vop) v(von) v(tri_cm)
tran 5n 80.5u 0 10n

* eight periods from a rising edge of tri_clk, once the servo and the follower have settled
let t0 = 60.5u
let t1 = 80.5u
let cm = (v(vop) + v(von))/2
meas tran cmavg avg cm from=$&t0 to=$&t1
meas tran tavg avg v(tri) from=$&t0 to=$&t1
meas tran ravg avg v(tri_cm) from=$&t0 to=$&t1
let centre_offset_mv = 1e3*(cmavg - tavg)
let cmfb_offset_mv = 1e3*(cmavg - ravg)
let buffer_offset_mv = 1e3*(ravg - tavg)
let tri_mean_v = tavg
echo "centre_offset_mv = $&centre_offset_mv"
echo "cmfb_offset_mv = $&cmfb_offset_mv"
echo "buffer_offset_mv = $&buffer_offset_mv"
echo "tri_mean_v = $&tri_mean_v"
.endc
.end
