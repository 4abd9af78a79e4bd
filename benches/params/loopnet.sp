Loop network alone: resistors at DC, T network and Ccm at one frequency
.include @HEADER@
.include @NETLIST@

* every terminal driven at its operating point
vdda vdda 0 @VDD@
vinp inp 0 0.9
vinn inn 0 0.9
vvip vip 0 dc @CM_IN@ ac 0
vvin vin 0 dc @CM_IN@ ac 0
voutp outp 0 @BRIDGE@
voutn outn 0 @BRIDGE@
vvop vop 0 dc 0.9 ac 0
vvon von 0 dc 0.9 ac 0
vref vref 0 0.9
vhold hold 0 0

xnet inp inn vip vin vop von outp outn vref hold vdda 0 loopnet

.control
* resistors, hold open
op
let rin_p = (v(inp) - v(vip))/(-i(vinp))
let rin_n = (v(inn) - v(vin))/(-i(vinn))
let rfb_p = (v(outp) - v(vin))/(-i(voutp))
let rfb_n = (v(outn) - v(vip))/(-i(voutn))
echo "rin_p = $&rin_p"
echo "rin_n = $&rin_n"
echo "rfb_p = $&rfb_p"
echo "rfb_n = $&rfb_n"

* hold paths, hold closed
alter vhold dc = @VDD@
op
let rhold_p = (v(vop) - v(vin))/(-i(vvop))
let rhold_n = (v(von) - v(vip))/(-i(vvon))
echo "rhold_p = $&rhold_p"
echo "rhold_n = $&rhold_n"
alter vhold dc = 0

* T network, vop side
alter @vvop[acmag] = 1
ac lin 1 @FREQUENCY@ @FREQUENCY@
let tee = v(xnet.tee_p)
let c1_p = imag(-i(vvop)/(1 - tee))/@OMEGA@
let c2_p = imag(i(vvin)/tee)/@OMEGA@
let rz_p = 1/real((-i(vvop) - i(vvin))/tee)
echo "c1_p = $&c1_p"
echo "c2_p = $&c2_p"
echo "rz_p = $&rz_p"

* T network, von side
alter @vvop[acmag] = 0
alter @vvon[acmag] = 1
ac lin 1 @FREQUENCY@ @FREQUENCY@
let tee = v(xnet.tee_n)
let c1_n = imag(-i(vvon)/(1 - tee))/@OMEGA@
let c2_n = imag(i(vvip)/tee)/@OMEGA@
let rz_n = 1/real((-i(vvon) - i(vvip))/tee)
echo "c1_n = $&c1_n"
echo "c2_n = $&c2_n"
echo "rz_n = $&rz_n"

* Ccm, both summing nodes driven; the far side's C2 carries part of each node's current
alter @vvon[acmag] = 0
alter @vvip[acmag] = 1
alter @vvin[acmag] = 1
ac lin 1 @FREQUENCY@ @FREQUENCY@
let cnode_p = imag(-i(vvip))/@OMEGA@
let cnode_n = imag(-i(vvin))/@OMEGA@
let share_p = real(1 - v(xnet.tee_n))
let share_n = real(1 - v(xnet.tee_p))
echo "cnode_p = $&cnode_p"
echo "cnode_n = $&cnode_n"
echo "share_p = $&share_p"
echo "share_n = $&share_n"
.endc
.end
