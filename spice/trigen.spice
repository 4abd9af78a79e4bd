* Triangle generator with level servo and clock watchdog
.subckt trigen vdda agnd tri_clk iref vref tri clk_ok tri_cm

* reference, self-cascoded nmos mirror
xna0 sn0 iref agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ sets 5.4 uA, long for matching
xnb0 iref iref sn0 agnd sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=13.74 ps=13.74 $ 16x stronger, holds xna0 near saturation

* sink, steered between tri and its dump
xna1 sn1 iref agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of xna0
xnb1 ns iref sn1 agnd sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=13.74 ps=13.74 $ copy of xnb0
xnst tri clk_b ns agnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ low drop at 5.4 uA
xnsd dump_n clk_d ns agnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xnst
xpdn dump_n dump_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ parks the dump near the triangle

* nmos to pmos branch for the window detector
xna2 sn2 iref agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of xna0
xnb2 pg iref sn2 agnd sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=13.74 ps=13.74 $ copy of xnb0
xpa0 sp0 pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=1.16 as=1.16 pd=7.74 ps=7.74 $ 5.4 uA, long for matching
xpb0 pg pg sp0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=22.9 ps=22.9 $ 16x stronger, holds xpa0 near saturation

* source reference, low-voltage cascode
* The cascode gates sit one resistor drop below the mirror gate, so each mirror device keeps
* about 0.18 V across it at every corner and the source holds its current to 1.4 V at 1.71 V.
* The drop is iref times a res_high_po, a fixed fraction of VREF over the corners.
xna3 sn3 iref agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of xna0
xnb3 pc iref sn3 agnd sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=13.74 ps=13.74 $ copy of xnb0
xrc pgs pc agnd sky130_fd_pr__res_high_po w=1 l=130 $ about 0.23 V at the ramp current
xpa2 sp2 pgs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ wide for 0.1 V saturation, long for output resistance
xpb2 pgs pc sp2 vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ cascode, holds xpa2 at the drop of xpa1

* source, steered between tri and its dump
xpa1 sp1 pgs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ copy of xpa2
xpb1 ps pc sp1 vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ copy of xpb2, 0.1 V saturation
xpst tri clk_b ps vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ low drop at 5.4 uA
xpsd dump_p clk_d ps vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to xpst
xndp dump_p dump_p agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ parks the dump near the triangle

* switch drive
xi1n clk_b tri_clk agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 $ minimum
xi1p clk_b tri_clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ balanced edges
xi2n clk_d clk_b agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 $ minimum
xi2p clk_d clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ balanced edges

* precharge while bias is off
* With en low the bias sends no current and tri would sit near ground, so after power-up the servo
* took about 8 us to bring it into the watchdog's window. The switch holds tri at VREF until iref
* rises, so the triangle starts centred.
xbon boff iref agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls boff low once iref is up, 0.4 V trip against xbop
xbop boff agnd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=2 ps=2 $ weak pull-up, 0.5 uA while bias runs
xpre tri boff vref agnd sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=2 ps=2 $ 200 kohm, tri settles on VREF in 2 us; off with 0 V on its gate

* integrating capacitor
xct tri agnd sky130_fd_pr__cap_mim_m3_1 w=67.27 l=67.27 $ 9.3 pF, centres the amplitude between ss at 85 C and ff at -20 C

* level servo filter
* The resistor's current comes out of the ramp current, so it is made large and the capacitor small.
xrlp tri lp agnd sky130_fd_pr__res_high_po w=0.35 l=13120 $ 12.8 Mohm, 0.5 % of the ramp current at a vertex
xclp lp agnd sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25 $ 0.25 pF, pole under 50 kHz with the resistor's own capacitance

* level servo transconductor
xns1 sd1 iref agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=2 ps=2 $ about 0.5 uA tail
xns2 sd2 iref agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=2 ps=2 $ about 0.5 uA tail
xrdg sd1 sd2 agnd sky130_fd_pr__res_high_po w=0.35 l=1850 $ 1.8 Mohm, sets about 1 uS
xng1 gd1 vref sd1 agnd sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ lvt keeps tails saturated at 0.9 V
xng2 tri lp sd2 agnd sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xng1
xpg1 gd1 gd1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ long for low offset
xpg2 tri gd1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ matched to xpg1

* window detector
* Both thresholds hang on vref through an IR drop, because a threshold
* device against vdda cannot hold its trip point over supply and corners.
* Each detector compares the current of its vref side, which stays near the
* full tail in normal running. The mirrors on iref and pg then stay saturated
* and do not kick those gates every cycle, which would move the mean of tri.

* high detector, trips near vref + 0.65 V
xht0 sh2 iref ht1 agnd sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.76 ps=2.76 $ self-cascode like xnb0, keeps the ratio to iref
xht1 ht1 iref ht2 agnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ two in series, 1/20 of xna0
xht2 ht2 iref agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ two in series, 1/20 of xna0
xhn1 vdda tri sh1 agnd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ standard vt keeps the tail saturated
xhn2 dh2 vref sh2 agnd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xhn1
xrh sh1 sh2 agnd sky130_fd_pr__res_high_po w=0.35 l=4400 $ 4.4 Mohm, the threshold is its drop at the tail less the sink current
xhpd dh2 dh2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ long, so the copy holds its ratio at any drain voltage
xhpc nh dh2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to xhpd
xhs0 nh iref hs1 agnd sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=2 ps=2 $ self-cascode, half of xht0
xhs1 hs1 iref hs2 agnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ four in series, 1/40 of xna0
xhs2 hs2 iref hs3 agnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ four in series, 1/40 of xna0
xhs3 hs3 iref hs4 agnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ four in series, 1/40 of xna0
xhs4 hs4 iref agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ four in series, 1/40 of xna0

* low detector, trips near vref - 0.65 V
xlt0 sl2 pg lt vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ self-cascode like xpb0, keeps the ratio to pg
xlt1 lt pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 1/16 of xpa0
xlp1 agnd tri sl1 sl1 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=8.32 ps=8.32 $ own well, wide for tail headroom at ss
xlp2 dl2 vref sl2 sl2 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=8.32 ps=8.32 $ matched to xlp1
xrl sl2 sl1 agnd sky130_fd_pr__res_high_po w=0.35 l=3720 $ 3.7 Mohm, the threshold is its drop at the tail less the source current
xlnd dl2 dl2 agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ long, so the copy holds its ratio at any drain voltage
xlnc nl dl2 agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ matched to xlnd
xls1 ls1 pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ two in series, 1/32 of xpa0
xls2 ls2 pg ls1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ two in series, 1/32 of xpa0
xls0 nl pg ls2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ self-cascode, half of xlt0

* Start-up of the low detector
* Its tail nodes carry the pair's own wells and the resistor, and after the bias started its tail
* current charged them from ground in about 2 us, while nl's pull-up ran at once, so nl read tri as
* low. clk_ok then fell for 2 us, reset ctrl's synchroniser and held the bridges low 4 us longer.
* The tail nodes are now held near 1.15 V while the bias is off, and nl carries a small capacitor
* that rides over what is left.
xpl1 vdda boff sl1 agnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2 ps=2 $ lvt pulls sl1 to about 1.15 V while boff is high, long to keep the pair's current small; off once the bias runs
xpl2 vdda boff sl2 agnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2 ps=2 $ matched to xpl1
xcnl nl agnd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF rides over the last tenths of a microsecond

* clk_ok logic
xi3n oklo nl agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 $ minimum
xi3p oklo nl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum
xa1n nand oklo na agnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84 $ stacked pair
xa2n na nh agnd agnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84 $ stacked pair
xa1p nand oklo vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum
xa2p nand nh vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum
xi4n clk_ok nand agnd agnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84 $ drives the logic input
xi4p clk_ok nand vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ drives the logic input

* centre buffer for the OTA's common-mode reference
* The level servo leaves the triangle's mean off VREF by the ramp's source-to-sink mismatch over its
* 1 uS, so the integrators' common mode follows the mean itself: lp carries it, and a slow follower
* copies it onto tri_cm without loading lp. Its devices come last in the file, so the mismatch
* samples of the devices above keep their draws.
* The tail copies iref at 1/40 through four long devices in series. Narrower ones at w = 0.42 left
* the trigen bench with no operating point at ss.
xcn1 cs1 iref agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ four in series, about 0.14 uA tail
xcn2 cs2 iref cs1 agnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ four in series, about 0.14 uA tail
xcn3 cs3 iref cs2 agnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ four in series, about 0.14 uA tail
xcn4 ct iref cs3 agnd sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ four in series, about 0.14 uA tail
xcf1 cd1 lp ct agnd sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, area for offset
xcf2 tri_cm tri_cm ct agnd sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xcf1
xcp1 cd1 cd1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ long, low gm against the pair
xcp2 tri_cm cd1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xcp1
xccm tri_cm agnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, about 60 kHz with the pair's gm
xpcm tri_cm boff vref agnd sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=2 ps=2 $ holds tri_cm at VREF while the bias is off, like xpre

* wire
cwt tri agnd 20f $ wire
cwn ns agnd 5f $ wire
cwp ps agnd 5f $ wire

.ends trigen
