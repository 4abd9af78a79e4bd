* Continuous-time PWM comparator, rail-to-rail input
.subckt cmp vdda agnd inp inn out ibias

* bias
xnb ibias ibias agnd agnd sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=7.9 ps=7.9 $ four units take the 10 uA
xnt tn ibias agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.74 ps=4.74 $ 5 uA nmos pair tail
xnp pb ibias agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 2.5 uA into the pmos reference
xpb pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ pmos reference
xpt tp pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=7.74 ps=7.74 $ 5 uA pmos pair tail

* top source and cascode bias
xnr pr ibias agnd agnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ about 0.8 uA
xpr pr pr vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=6 ad=0.377 as=0.377 pd=3.76 ps=3.76 $ a ninth of xps1, long for a low gm in the top sources
xnc pcr ibias agnd agnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ about 0.8 uA
xpcd pcd pcd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ near the current density of xpc1, so f1 and f2 sit about 0.45 V below vdda
xrpc pcd pcr agnd sky130_fd_pr__res_high_po w=0.35 l=600 $ about 580 kohm
xpn ncr pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 $ about 0.7 uA
xrnc ncr ncd agnd sky130_fd_pr__res_high_po w=0.35 l=900 $ about 880 kohm, so h1 and h2 sit about 0.5 V up
xncd ncd ncd agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ near the current density of xnc1

* nmos input pair, upper common mode
xn1 f1 inn tn agnd sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=27.9 ps=27.9 $ standard Vt, 0.6 of the lvt mismatch for the same area
xn2 f2 inp tn agnd sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=27.9 ps=27.9 $ matched to xn1

* pmos input pair, lower common mode
xp1 h1 inn tp vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=12 ad=17.4 as=17.4 pd=72.54 ps=72.54 $ lvt for headroom at 1.71 V; area for 1.4 mV offset each
xp2 h2 inp tp vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=12 ad=17.4 as=17.4 pd=72.54 ps=72.54 $ matched to xp1

* folded cascode: top sources are static, so they are long and large
xps1 f1 pr vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=6 nf=2 ad=3.48 as=3.48 pd=19.74 ps=19.74 $ 5.5 uA, 0.25 V overdrive, 72 um2
xps2 f2 pr vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=6 nf=2 ad=3.48 as=3.48 pd=19.74 ps=19.74 $ matched to xps1
xpc1 g1 pcr f1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ cascode, low overdrive for headroom
xpc2 x pcr f2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to xpc1
xnc1 g1 ncr h1 agnd sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ cascode
xnc2 x ncr h2 agnd sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to xnc1

* bottom mirror, the only one in the signal path; x falls when inp > inn
* The source resistors cut the mirror's share of the offset about threefold. They drop 0.24 V
* at 8 uA (lower common mode), which the pmos pair and xpc1 can spare.
xm1 h1 g1 s1 agnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 to 8 uA over the common mode range
xm2 h2 g1 s2 agnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to xm1
xrm1 s1 agnd agnd sky130_fd_pr__res_high_po w=1 l=92 $ about 30 kohm, 92 um2 for 0.2 % matching
xrm2 s2 agnd agnd sky130_fd_pr__res_high_po w=1 l=92 $ matched to xrm1

* transimpedance gain stage: xv1 with Rf across it rests at its own trip point
xv1n y x agnd agnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2 ps=2 $ long unit, a few uA at its trip point
xv1p y x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ long unit, a few uA at its trip point
xrf x y agnd sky130_fd_pr__res_high_po w=0.35 l=400 $ about 390 kohm, 30 V/V from the input pair to y at a lag of about 2 ns
* A large input pushes x and f2 up toward vdda, which slows the next crossing at fast ramps.
* xcl holds x below about 1.15 V and stays off within 0.3 V of the rest point.
xcl agnd pcr x vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2 ps=2 $ clamp, minimum size

* gain and output
xv2n yb y agnd agnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2 ps=2 $ same unit as xv1, so it trips where y rests
xv2p yb y vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ same unit as xv1
xv3n out yb agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ drives 20 fF in about 0.2 ns
xv3p out yb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ drives 20 fF in about 0.2 ns

* wire
cwx x agnd 5f $ wire
cwo out agnd 10f $ wire

.ends cmp
