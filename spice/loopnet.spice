* integrator feedback network, capacitive T with mute hold path
.subckt loopnet inp inn vip vin vop von outp outn vref hold vdda agnd

* input resistors, two units each
XRinp1 inp vip agnd sky130_fd_pr__res_high_po w=2.85 l=4385 $ 500 kohm unit, two in parallel make Rin
XRinp2 inp vip agnd sky130_fd_pr__res_high_po w=2.85 l=4385 $ 500 kohm unit, two in parallel make Rin
XRinn1 inn vin agnd sky130_fd_pr__res_high_po w=2.85 l=4385 $ 500 kohm unit, two in parallel make Rin
XRinn2 inn vin agnd sky130_fd_pr__res_high_po w=2.85 l=4385 $ 500 kohm unit, two in parallel make Rin
* bridge feedback resistors
XRfbp outp vin agnd sky130_fd_pr__res_high_po w=2.85 l=4385 $ one 500 kohm unit, gain of 2 against Rin
XRfbn outn vip agnd sky130_fd_pr__res_high_po w=2.85 l=4385 $ one 500 kohm unit, gain of 2 against Rin
* T network, vop side
XC1p1 vop tee_p sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC1p2 vop tee_p sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC1p3 vop tee_p sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC1p4 vop tee_p sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC2p1 tee_p vin sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC2p2 tee_p vin sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC2p3 tee_p vin sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC2p4 tee_p vin sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XRzp tee_p vref agnd sky130_fd_pr__res_high_po w=2.85 l=431 $ 48 kohm puts the zero at 40 kHz
* T network, von side
XC1n1 von tee_n sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC1n2 von tee_n sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC1n3 von tee_n sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC1n4 von tee_n sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC2n1 tee_n vip sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC2n2 tee_n vip sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC2n3 tee_n vip sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XC2n4 tee_n vip sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ 10.4 pF unit, four make C1 or C2 of 41.7 pF
XRzn tee_n vref agnd sky130_fd_pr__res_high_po w=2.85 l=431 $ 48 kohm puts the zero at 40 kHz
* input common-mode capacitors
XCcmp1 vip agnd sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF unit, four hold the input CM ripple under 0.15 V pp at 5 V
XCcmp2 vip agnd sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF unit, four hold the input CM ripple under 0.15 V pp at 5 V
XCcmp3 vip agnd sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF unit, four hold the input CM ripple under 0.15 V pp at 5 V
XCcmp4 vip agnd sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF unit, four hold the input CM ripple under 0.15 V pp at 5 V
XCcmn1 vin agnd sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF unit, four hold the input CM ripple under 0.15 V pp at 5 V
XCcmn2 vin agnd sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF unit, four hold the input CM ripple under 0.15 V pp at 5 V
XCcmn3 vin agnd sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF unit, four hold the input CM ripple under 0.15 V pp at 5 V
XCcmn4 vin agnd sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF unit, four hold the input CM ripple under 0.15 V pp at 5 V
* hold inverter
XMholdn hold_b hold agnd agnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static load
XMholdp hold_b hold vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load

* hold path, vop side
XMgatenp vop hold hold_p agnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron small next to 500 kohm
XMgatepp vop hold_b hold_p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron small next to 500 kohm
XRholdp hold_p vin agnd sky130_fd_pr__res_high_po w=1 l=1575 $ 500 kohm across the integrator during mute
* hold path, von side
XMgatenn von hold hold_n agnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron small next to 500 kohm
XMgatepn von hold_b hold_n vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron small next to 500 kohm
XRholdn hold_n vip agnd sky130_fd_pr__res_high_po w=1 l=1575 $ 500 kohm across the integrator during mute
* integrator clamps
* Past full scale the bridges clip and the integrators wound up to the rails, which held the output
* clipped for two carrier periods after the tone came back into range and then rang. A clamp from
* each output into the summing node it integrates stops the winding: it conducts once the output
* leaves the triangle (0.55 to 1.25 V) by a threshold measured from VREF, and the OTA then needs to
* supply only the input current, a few uA. The diode's channel in series blocks the path while the
* summing node sits above the output, which it does at high battery (input common mode up to 1.6 V).
* On the high side the drain junctions of the diode and the switch then conduct in series, but only
* picoamperes at the few tenths of a volt between the nodes. The diodes and the upper switches sit in
* wells of their own, since body effect put 0.3 V on each threshold.
XMchp clamp_hp vref vop vop sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well on vop, on above VREF + |Vtp|, 1.4 to 1.5 V
XMdhp vin vin clamp_hp clamp_hp sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, no body effect; its channel blocks the path while vin is above vop
XMclp clamp_lp vref vop agnd sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on below VREF - Vtn, 0.35 to 0.45 V
XMdlp clamp_lp clamp_lp vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, no body effect; blocks the path while vin is below vop
XMchn clamp_hn vref von von sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well on von, on above VREF + |Vtp|, 1.4 to 1.5 V
XMdhn vip vip clamp_hn clamp_hn sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, no body effect; its channel blocks the path while vip is above von
XMcln clamp_ln vref von agnd sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on below VREF - Vtn, 0.35 to 0.45 V
XMdln clamp_ln clamp_ln vip vip sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, no body effect; blocks the path while vip is below von

* wire loads
Cwvip vip agnd 20f $ wire
Cwvin vin agnd 20f $ wire
Cwteep tee_p agnd 10f $ wire
Cwteen tee_n agnd 10f $ wire

.ends loopnet
