* Half-bridge output stage
.subckt hbridge vbat pgnd pg ng out

* high side
Xhigh1 out pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=700 l=0.5 nf=70 ad=203 as=203 pd=781 ps=781 $ Ron share of 1.6 ohm
Xhigh2 out pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=700 l=0.5 nf=70 ad=203 as=203 pd=781 ps=781 $ Ron share of 1.6 ohm
Xhigh3 out pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=700 l=0.5 nf=70 ad=203 as=203 pd=781 ps=781 $ Ron share of 1.6 ohm
Xhigh4 out pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=700 l=0.5 nf=70 ad=203 as=203 pd=781 ps=781 $ Ron share of 1.6 ohm
Xhigh5 out pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=700 l=0.5 nf=70 ad=203 as=203 pd=781 ps=781 $ Ron share of 1.6 ohm
Xhigh6 out pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=700 l=0.5 nf=70 ad=203 as=203 pd=781 ps=781 $ Ron share of 1.6 ohm

* low side
Xlow1 out ng pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=174 as=174 pd=670 ps=670 $ Ron share of 0.9 ohm
Xlow2 out ng pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=174 as=174 pd=670 ps=670 $ Ron share of 0.9 ohm
Xlow3 out ng pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=174 as=174 pd=670 ps=670 $ Ron share of 0.9 ohm
Xlow4 out ng pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=174 as=174 pd=670 ps=670 $ Ron share of 0.9 ohm

Cwout out pgnd 50f $ wire
Cwpg pg vbat 20f $ wire
Cwng ng pgnd 20f $ wire
.ends
