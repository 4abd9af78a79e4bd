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

xtri vdda 0 tri_clk itri vref tri clk_ok tri_cm trigen
xcmpp vddc 0 vref tri cmp_p icmp_p cmp
xcmpn vddc 0 vref tri cmp_n icmp_n cmp
cok clk_ok 0 5f

* 1 pC step at the start of a rising ramp after 350 us of start-up, read by vinj
iinj 0 inj pulse(0 1u 350.5u 1n 1n 0.998u 1)
vinj inj tri 0

* tri starts at the foot of its first rising ramp, so the triangle starts near its settled level
.ic v(tri)=0.83 v(xtri.lp)=0.9

.control
set filetype=binary

* bypass=1 left up to 0.9 mV of period-to-period noise in the per-period mean of tri at ff, more
* than the 1 % settle test allows after a 99 mV step, so it stays off here
option bypass=0

* V-to-I loop: xbias forces x onto its vref pin with unity feedback, so the closed-loop response
* v(x)/v(vref) gives the loop gain
ac dec 20 100 1g
write trigen_loop.raw v(xbias.x) v(vref)

* Level servo: 440 us after the step, in which even a servo of 40 degrees settles to 1 % at ss.
* torrentmeas.bench takes the margin from the overshoot of the per-period mean of tri, and prints
* none unless that mean has settled: its last 16 periods within 1 % of the step's peak deviation
* of their final value, and that final value within 1 % of the level before the step.
* The step ceiling is 20 ns, 125 points a carrier period: at tt it read the same margin as 5 ns
* within 0.03 degrees (60.79 against 60.82) with a third of the points, and the planted servo
* filter fault 38.42 degrees against 38.38 with a 10 ns ceiling.
set appendwrite
save v(tri) v(tri_clk) i(vinj)
tran 2n 790.5u 0 20n
write trigen_loop.raw v(tri) v(tri_clk) i(vinj)
.endc
.end
