Both PWM comparators biased by bias, DC trip points and delays at three input slopes
.include @HEADER@
.include @NETLIST@

* bias first, then the comparators, as in the channel
xbias vdda 0 en vref iota itri icmp_p icmp_n bias
xcmpp vdda 0 inp_p tri cmp_p icmp_p cmp
xcmpn vdda 0 inp_n tri cmp_n icmp_n cmp

* supplies and reference
vdd vdda 0 @VDD@
ven en 0 @VDD@
vrf vrs 0 0.9
rrf vrs vref 10k

* the other outputs of bias loaded as in the channel
xtl itri itri 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
xol iota iota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inn of both at 0.9 V, inp of each 1 kohm from one differential source
vcm rn 0 0.9
vdiff rp rn dc 0 pwl(@RAMP@)
rn rn tri 1k
rpp rp inp_p 1k
rpn rp inp_n 1k

* logic inputs and wire
coutp cmp_p 0 20f
coutn cmp_n 0 20f
cwt tri 0 50f

.control
option bypass=0
save v(inp_p) v(inp_n) v(tri) v(cmp_p) v(cmp_n)
* A coarse sweep finds the step in which each output rises, and a fine sweep over that step
* gives its trip point.
dc vdiff -50m 50m 5m
meas dc coarse_p when v(cmp_p)=@HALF@ rise=1
meas dc coarse_n when v(cmp_n)=@HALF@ rise=1
let from = coarse_p - 5m
let to = coarse_p + 5m
dc vdiff $&from $&to 0.5m
write cmp_trip_p.raw v(inp_p) v(tri) v(cmp_p)
let from = dc1.coarse_n - 5m
let to = dc1.coarse_n + 5m
dc vdiff $&from $&to 0.5m
write cmp_trip_n.raw v(inp_n) v(tri) v(cmp_n)
tran 0.1n @STOP@ 0 @MAX_STEP@
write cmp_tran.raw v(inp_p) v(inp_n) v(tri) v(cmp_p) v(cmp_n)
.endc
.end
