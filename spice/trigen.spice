* Triangle generator with level servo and clock watchdog
.subckt trigen vdda agnd tri_clk iref vref tri clk_ok

* reference, self-cascoded nmos mirror
xna0 sn0 iref agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ sets 5.4 uA, long for matching
xnb0 iref iref sn0 agnd sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=13.74 ps=13.74 $ 16x stronger, holds xna0 near saturation

* sink, steered between tri and its dump
xna1 sn1 iref agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of xna0
xnb1 ns iref sn1 agnd sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=13.74 ps=13.74 $ copy of xnb0
xnst tri clk_b ns agnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ low drop at 5.4 uA
xnsd dump_n clk_d ns agnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xnst
xpdn dump_n dump_n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ parks the dump near the triangle

* nmos to pmos branch
xna2 sn2 iref agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of xna0
xnb2 pg iref sn2 agnd sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=13.74 ps=13.74 $ copy of xnb0
xpa0 sp0 pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=1.16 as=1.16 pd=7.74 ps=7.74 $ 5.4 uA, long for matching
xpb0 pg pg sp0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=22.9 ps=22.9 $ 16x stronger, holds xpa0 near saturation

* source, steered between tri and its dump
xpa1 sp1 pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=1.16 as=1.16 pd=7.74 ps=7.74 $ copy of xpa0
xpb1 ps pg sp1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=22.9 ps=22.9 $ copy of xpb0
xpst tri clk_b ps vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ low drop at 5.4 uA
xpsd dump_p clk_d ps vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to xpst
xndp dump_p dump_p agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ parks the dump near the triangle

* switch drive
xi1n clk_b tri_clk agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 $ minimum
xi1p clk_b tri_clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ balanced edges
xi2n clk_d clk_b agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 $ minimum
xi2p clk_d clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ balanced edges

* integrating capacitor
xct tri agnd sky130_fd_pr__cap_mim_m3_1 w=68 l=68 $ 9.5 pF, with the loads 0.7 V peak to peak

* level servo filter
xrlp tri lp agnd sky130_fd_pr__res_high_po w=0.35 l=820 $ 800 kohm
xclp lp agnd sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, 50 kHz pole, 8x ripple rejection

* level servo transconductor
xns1 sd1 iref agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=2 ps=2 $ about 0.5 uA tail
xns2 sd2 iref agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=2 ps=2 $ about 0.5 uA tail
xrdg sd1 sd2 agnd sky130_fd_pr__res_high_po w=0.35 l=1850 $ 1.8 Mohm, sets about 1 uS
xng1 gd1 vref sd1 agnd sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ lvt keeps tails saturated at 0.9 V
xng2 tri lp sd2 agnd sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xng1
xpg1 gd1 gd1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ long for low offset
xpg2 tri gd1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ matched to xpg1

* window detector, about 0.3 and 1.5 V
xpul nlo pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2 ps=2 $ weak pull-up, about 0.1 uA
xdlo nlo tri agnd agnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ wide so it trips near 0.3 V
xpdl nhi iref agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=2 ps=2 $ weak pull-down, about 0.1 uA
xdhi nhi tri vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ wide so it trips near 1.5 V

* clk_ok logic
xi3n oklo nlo agnd agnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 $ minimum
xi3p oklo nlo vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum
xa1n nand oklo na agnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84 $ stacked pair
xa2n na nhi agnd agnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84 $ stacked pair
xa1p nand oklo vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum
xa2p nand nhi vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum
xi4n clk_ok nand agnd agnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84 $ drives the logic input
xi4p clk_ok nand vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ drives the logic input

* wire
cwt tri agnd 20f $ wire
cwn ns agnd 5f $ wire
cwp ps agnd 5f $ wire

.ends trigen
