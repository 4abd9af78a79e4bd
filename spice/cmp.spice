* Continuous-time PWM comparator, rail-to-rail input
.subckt cmp vdda agnd inp inn out ibias

* bias
xnb ibias ibias agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=7.9 ps=7.9 $ four units take the 10 uA
xnt tn ibias agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.74 ps=4.74 $ 5 uA nmos pair tail
xnp pb ibias agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 2.5 uA into the pmos reference
xpb pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ pmos reference
xpt tp pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=7.74 ps=7.74 $ 5 uA pmos pair tail

* nmos input pair, upper common mode
xn1 an1 inn tn agnd sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=27.9 ps=27.9 $ area for 3 mV offset, weak inversion gm
xn2 an2 inp tn agnd sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=27.9 ps=27.9 $ matched to xn1

* pmos input pair, lower common mode
xp1 ap1 inn tp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=27.9 ps=27.9 $ area for 3 mV offset, weak inversion gm
xp2 ap2 inp tp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=27.9 ps=27.9 $ matched to xp1

* diode loads
xla an1 an1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ short enough for a fast pole, long enough for matched drains
xlb an2 an2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xla
xlc ap1 ap1 agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ short enough for a fast pole, long enough for matched drains
xld ap2 ap2 agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ matched to xlc

* current summing into x, which falls when inp > inn
xma x an1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of xla
xmb nd an2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of xlb
xmnd nd nd agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ folds xlb current to x
xmnx x nd agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ copy of xmnd
xmc x ap1 agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ copy of xlc
xmd pd ap2 agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ copy of xld
xmpd pd pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ folds xld current to x; W/L of 0.5 drops pd to about ap, so xmd copies at the Vds of xld
xmpx x pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ copy of xmpd, its Vsg close to vdda - x

* transimpedance gain stage: xv1 with Rf across it rests at its own trip point
xv1n y x agnd agnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2 ps=2 $ long unit, a few uA at its trip point
xv1p y x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ long unit, a few uA at its trip point
xrf x y agnd sky130_fd_pr__res_high_po w=0.35 l=400 $ about 390 kohm, 30 V/V from the input pair to y at a lag of about 2 ns

* gain and output
xv2n yb y agnd agnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2 ps=2 $ same unit as xv1, so it trips where y rests
xv2p yb y vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ same unit as xv1
xv3n out yb agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ drives 20 fF in about 0.2 ns
xv3p out yb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ drives 20 fF in about 0.2 ns

* wire
cwx x agnd 5f $ wire
cwo out agnd 10f $ wire

.ends cmp
