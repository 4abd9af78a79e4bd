Integrator OTA in its network, loop broken at its inputs
.include @HEADER@
.include @NETLIST@

* blocks in the channel's order; tri and tri_cm come from sources at their means in the triangle run
xbias vdda 0 en vref iota itri icmp_p icmp_n bias
xtl itri itri 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
xnet inp inn vip vin vop von outp outn vref hold vdda 0 loopnet
xdut vdda 0 gatep gaten vop von tri_cm iota ota
xcmpp vdda 0 vop tri cmp_p icmp_p cmp
xcmpn vdda 0 von tri cmp_n icmp_n cmp

* supplies, reference, triangle and its follower
vdd vdda 0 @VDD@
ven en 0 @VDD@
vrf vrs 0 0.9
rrf vrs vref 10k
vtri tri 0 @TRI_MEAN@
vtricm tri_cm 0 @TRI_CM@

* channel inputs, bridge outputs at their mean, hold released
vincm incm 0 0.9
rsourcep incm inp 1k
rsourcen incm inn 1k
vbridge bridge 0 @BRIDGE@
rbridgep bridge outp 1
rbridgen bridge outn 1
vhold hold 0 0

* wire loads of the channel
cwvip vip 0 40f
cwvin vin 0 40f
cwvop vop 0 60f
cwvon von 0 60f
ccp cmp_p 0 20f
ccn cmp_n 0 20f

* The bench servo behind the break centres the outputs, since the loop has no DC path in run.
eservop servop 0 vol='v(vip) - 0.5*(v(vop) - v(von))'
eservon servon 0 vol='v(vin) + 0.5*(v(vop) - v(von))'
lbreakp servop gatep 1e9
lbreakn servon gaten 1e9
cinjectp injectp gatep 1
cinjectn injectn gaten 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac 0.5 180

.control
option bypass=0
save v(gatep) v(gaten) v(vop) v(von)
ac dec 20 1 100meg
write ota_ac.raw v(gatep) v(gaten) v(vop) v(von)
dc vincm @CM_FROM@ @CM_TO@ @CM_STEP@
write ota_dc.raw v(gatep) v(gaten) v(vop) v(von)
.endc
.end
