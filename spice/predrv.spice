* Level-shifting pre-driver with adaptive break-before-make
.subckt predrv vdda vbat agnd pgnd in run pg ng

* run gating
Xgate_n1 enable_b in gate_mid agnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ drives one shifter gate
Xgate_n2 gate_mid run agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ drives one shifter gate
Xgate_p1 enable_b in vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ drives one shifter gate
Xgate_p2 enable_b run vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ drives one shifter gate
Xenable_n enable enable_b agnd agnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ drives one shifter gate
Xenable_p enable enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ balanced edges

* level shifter
Xshift_n1 shift_b enable pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ overpowers the latch at 1.71 V gate drive
Xshift_n2 shift enable_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ overpowers the latch at 1.71 V gate drive
Xshift_p1 shift_b shift vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.8 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ weak latch, flips at 5 V
Xshift_p2 shift shift_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.8 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ weak latch, flips at 5 V

* vdda good sensor
* The cap keeps the sensor node on vbat during a fast battery ramp, when the
* long load device is still below threshold and the node would read VDDA as good.
Xsense_hold vdda_low vbat sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds the sensor node at vbat during a fast ramp
Xsense_load vdda_low pgnd vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=2 ps=2 $ about 1 uA load
Xsense_in vdda_low vdda pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ sinks the load near 1.2 V
Xgood_n vdda_good vdda_low pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum
Xgood_p vdda_good vdda_low vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum

* command with vdda good
Xcmd_n1 command_b shift cmd_mid pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ fast shifter output
Xcmd_n2 cmd_mid vdda_good pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ fast shifter output
Xcmd_p1 command_b shift vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ fast shifter output
Xcmd_p2 command_b vdda_good vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ fast shifter output
Xcommand_n command command_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ drives two gate inputs
Xcommand_p command command_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ drives two gate inputs

* delay bias
* The dead time is set by currents mirrored from this VDDA-derived reference, so it does not
* scale with vbat. The reference and mirrors are g5v0d10v5 so that they match the current
* sources on vbat. Without VDDA there is no bias, so the high side can never turn on.
Xbias_r vdda nbias agnd sky130_fd_pr__res_high_po w=0.35 l=540 $ about 1.5 uA at tt, 520 kohm
Xbias_n nbias nbias pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ long unit device for matching
Xbias_hold nbias pgnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds nbias against gate coupling
Xpbias_n pbias nbias pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ unit copy of the reference
Xpbias_p pbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ long unit device for matching
Xpbias_hold pbias vbat sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds pbias to vbat

* low side off sense
* ng_low charges from a fixed current once ng falls near its threshold, and the buffer trips
* at about half of vbat, so this delay grows with vbat while the gate paths speed up.
Xnoff_n ng_low ng pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ strong pull-down puts the trip near the bridge threshold
Xnoff_p ng_low ng noff_src vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ no source current while ng is high
Xnoff_i noff_src pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=13 l=2 nf=1 ad=3.77 as=3.77 pd=27.2 ps=27.2 $ 6.5 times the reference sets the rising dead time
Xnoff_delay_n ng_low_b ng_low pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ light load on the ramp
Xnoff_delay_p ng_low_b ng_low vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ light load on the ramp
Xnoff_out_n nmos_off ng_low_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum
Xnoff_out_p nmos_off ng_low_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ balanced edges

* high side off sense
* The same with a sunk current. While VDDA is missing, vdda_low bypasses the current sink
* so that the low side still turns on.
Xpon_p pg_low pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ strong pull-up puts the trip near the bridge threshold
Xpon_n pg_low pg pon_src pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ no sink current while pg is low
Xpon_i pon_src nbias pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ 6 times the reference sets the falling dead time
Xpon_force pon_src vdda_low pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum
Xpon_delay_n pg_low_b pg_low pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ light load on the ramp
Xpon_delay_p pg_low_b pg_low vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ light load on the ramp
Xpon_out_n pmos_on pg_low_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ minimum
Xpon_out_p pmos_on pg_low_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ balanced edges

* high side gate path
Xpa_n1 pdrive_b command pa_mid pgnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ drives the first buffer
Xpa_n2 pa_mid nmos_off pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ drives the first buffer
Xpa_p1 pdrive_b command vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ drives the first buffer
Xpa_p2 pdrive_b nmos_off vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ drives the first buffer
Xpb_n pdrive pdrive_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=11.2 ps=11.2 $ taper to the last stage
Xpb_p pdrive pdrive_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ taper to the last stage
Xpc_n pg pdrive pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=33.5 ps=33.5 $ 10 pF gate under 5 ns
Xpc_p pg pdrive vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=67 ps=67 $ 10 pF gate under 5 ns

* low side gate path
Xna_n1 ndrive_b command pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ drives the first buffer
Xna_n2 ndrive_b pmos_on pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ drives the first buffer
Xna_p1 na_mid command vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ drives the first buffer
Xna_p2 ndrive_b pmos_on na_mid vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ drives the first buffer
Xnb_n ndrive ndrive_b pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ taper to the last stage
Xnb_p ndrive ndrive_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ taper to the last stage
Xnc_n ng ndrive pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=22.3 ps=22.3 $ 6 pF gate under 5 ns
Xnc_p ng ndrive vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=44.6 ps=44.6 $ 6 pF gate under 5 ns

Cwpg pg pgnd 30f $ wire
Cwng ng pgnd 30f $ wire
.ends
