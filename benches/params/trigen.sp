Triangle from bias and trigen, loaded by both comparators, one settled period
.include @HEADER@
.include @NETLIST@

* bias and trigen first, in the channel's order
xbias vdda 0 en vref iota itri icmp_p icmp_n bias
xtri vdda 0 tri_clk itri vref tri clk_ok tri_cm trigen

* supplies and reference
vdd vdda 0 @VDD@
vdc vddc 0 @VDD@
ven en 0 @VDD@
vrf vrs 0 0.9
rrf vrs vref 10k

* OTA bias input
xol iota iota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Clock through 100 ohm, high from t = 0 so that the run starts in the middle of a rising ramp,
* with rising edges at 3/4 of each period. vlow holds it low for the operating points.
vck ck0 0 pulse(@VDD@ 0 @QUARTER@ 1n 1n @HIGH@ @PERIOD@)
vlow ck0 ck1 dc 0
rck ck1 tri_clk 100

* both comparators on tri, as in the channel
xcmpp vddc 0 vref tri cmp_p icmp_p cmp
xcmpn vddc 0 vref tri cmp_n icmp_n cmp
ccp cmp_p 0 20f
ccn cmp_n 0 20f
cwt tri 0 50f
cwc tri_cm 0 40f

* tri held by a source through a switch that opens 1 ns into the run
vforce force 0 dc 0.9
vrelease release 0 pwl(0 1 1n 1 2n 0)
sforce force tri release 0 release_switch
.model release_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

.control
* The settled mean is where the ramp currents of both clock states, averaged, meet the servo's.
* Operating points with tri held at two levels in each state give it, so the run starts near it.
op
let current = -i(vforce)
set high_0 = "$&current"
alter vforce dc = 0.92
op
let current = -i(vforce)
set high_1 = "$&current"
alter vlow dc = @VDD@
op
let current = -i(vforce)
set low_1 = "$&current"
alter vforce dc = 0.9
op
let current = -i(vforce)
set low_0 = "$&current"
let offset = (($high_0) + ($low_0))/2
let slope = (($high_1) + ($low_1) - ($high_0) - ($low_0))/2/0.02
let start_v = 0.9 - offset/slope
echo "start_v = $&start_v"
echo "servo_s = $&slope"

* run from there, clock running
alter vforce dc = $&start_v
alter vlow dc = 0
save v(tri) v(tri_clk) v(tri_cm)
tran 5n @STOP@ 0 50n
write trigen.raw v(tri) v(tri_clk) v(tri_cm)
.endc
.end
