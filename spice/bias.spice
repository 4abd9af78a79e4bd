* Reference currents for the channel, VREF across Rref
.subckt bias vdda agnd en vref iota itri icmp_p icmp_n

* amplifier tail bias
xrt vdda rt agnd sky130_fd_pr__res_high_po w=0.35 l=640 $ about 620 kohm for 2 uA
xsw rt en nb agnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ enable switch, drop negligible at 2 uA
xnb nb nb agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=4.74 ps=4.74 $ two units, halves into the tail
xnt tail nb agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 1 uA tail, gm1 sets the loop crossover

* error amplifier
xn1 d1 x tail agnd sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1.16 as=1.16 pd=7.74 ps=7.74 $ lvt keeps the tail in saturation at 0.9 V
xn2 pg vref tail agnd sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1.16 as=1.16 pd=7.74 ps=7.74 $ matched to xn1
xp1 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror load, long for low offset
xp2 pg d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xp1
xoff pg en vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ pulls every mirror gate high when disabled

* loop compensation
xcc pg cz sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF Miller capacitor
xrz cz x agnd sky130_fd_pr__res_high_po w=0.35 l=30 $ about 30 kohm, moves the right-half-plane zero

* reference resistor, three units in parallel
xr1 x agnd agnd sky130_fd_pr__res_high_po w=2.85 l=4385 $ 500 kohm unit like Rfb, three in parallel make Rref
xr2 x agnd agnd sky130_fd_pr__res_high_po w=2.85 l=4385 $ 500 kohm unit like Rfb, three in parallel make Rref
xr3 x agnd agnd sky130_fd_pr__res_high_po w=2.85 l=4385 $ 500 kohm unit like Rfb, three in parallel make Rref
* current mirror, 0.77 uA per finger
xp0 x pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=7 ad=2.03 as=2.03 pd=12.64 ps=12.64 $ seven fingers carry VREF/Rref
xpt itri pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=7 ad=2.03 as=2.03 pd=12.64 ps=12.64 $ 1:1 for the triangle
xpo iota pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=13 l=2 nf=13 ad=3.77 as=3.77 pd=22.12 ps=22.12 $ 13:7 gives 10 uA
xpcp icmp_p pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=13 l=2 nf=13 ad=3.77 as=3.77 pd=22.12 ps=22.12 $ 13:7 gives 10 uA
xpcn icmp_n pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=13 l=2 nf=13 ad=3.77 as=3.77 pd=22.12 ps=22.12 $ 13:7 gives 10 uA

* wire
cwx x agnd 10f $ wire
cwg pg agnd 20f $ wire

.ends bias
