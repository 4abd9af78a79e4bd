# Design failures

Each entry gives what was seen, its cause and the fix now in the design.

## ota

- **Class-AB stack starved at 90 nA.** Two regular pfet_01v8 (about 1 V of Vsg each) do not fit in 1.8 V, so the output stage ran at half current. The output devices, the floating pair and the bias stack are now LVT.
- **A0 fell to 62.5 dB at ff and 85 C.** The LVT output PMOS needed only 0.32 V of Vsg, which pushed the cascode into triode. The output PMOS went to 40/1, the floating PMOS to 20/0.5, and the cascode reference was widened.
- **Output common mode 30 mV low at ss, -20 C and 1.71 V.** Only 0.21 V was left between the output gates and the CMFB tail went into triode. The output NMOS is now LVT, the tail has its own low-Vdsat reference, and the CMFB pair runs in weak inversion.
- **GBW of 8.5 MHz in the first cut.** Cc is now 0.8 pF with about 16 kohm in series, which gives 18 MHz and 76 degrees in the network.
- **97 Magic and 19 KLayout metal1 spacing errors in the first layout.** The gate bar was 0.23 um high and the via1 landing on it 0.32 um, which left 0.13 um notches beside each finger's strap. The gate bar is now as high as the landing.
- **Metal3 below the minimum area (met3.6) at the capacitor top-plate vias.** The via3 landing was 0.4 um square (0.16 um²). It is now 0.5 um square.
- **LVS refused the schematic.** The estimated wire loads in spice/ota.spice are ideal capacitors, which can't be drawn. LVS now compares build/ota/ota.spice, which make writes from spice/ota.spice without them.
- **ota_pm_extracted failed with "loopnet has no layout yet".** Listing the feedback network as a cell without a layout kept the row on the schematic. The network now reaches the bench through `[spice] include` in signoff/ota.toml, and only the OTA is a cell there.
- **Both ends of the input pair's diffusion were Minp.** The pair was ABBA ABBA ABBA on one diffusion with its dummies on diffusions of their own, so Minp alone took the edge stress and fold_p both outer drain junctions. The extracted netlist of `make core` at e1db793 showed 11.6 um² of drain on fold_p against 8.7 um² on fold_n, and the CMFB pair (ABBA ABBA) had cm_ctrl on both ends in the same way. The edge stress itself cannot be seen there, because Magic extracts no sa or sb. Dummy gates on the same diffusion were considered and not drawn, since a dummy beside a fold_p strip either stays on fold_p or leaks into it. The input pair is now ABBAAB and BAABBA on two diffusions, and the CMFB pair AABB and BBAA, which keeps the common centroid and gives each device two edge fingers and equal drain junctions (11.6 um² on fold_p and on fold_n). `make core` at 47c0abc passes (DRC clean in Magic and KLayout, LVS match) with ota_pm_extracted at 70.5, 71.4 and 68.4 degrees at tt, ss and ff on the extracted layout (70.5, 71.5 and 68.4 before).

- **The integrators' output common mode sat 11.6 mV (sigma) off the OTA's vcm pin.** The centre bench over 30 mismatch samples at tt (`signoff sim` of centre at 30a4a0b, extracted OTA) read 11.7 mV of sigma for the common mode less the triangle's mean, of which the CMFB alone gave 11.6 mV and -5.0 mV of mean (12.0 mV on the schematic). The CMFB was a pair into diode loads, with cm_ctrl mirrored 1:1 into the ctrl sinks, so in steady state cm_ctrl carried whatever current balanced the fold nodes, and every mismatch among the fold sources, the input pair's tail and the sinks reached the output divided only by the pair's transconductance (about 140 uS). A linear sensitivity run showed it (each device's gate moved by 1 mV in the operating point of the OTA in its network at tt, vcm at 0.9 V, schematic, each output shift scaled by the kit's threshold sigma for the device's area). The largest parts were the pmos fold reference, XMbiasp 6.1 mV and XMrefp 5.4 mV, which set all 40 uA of fold current against the nmos sinks. The error pair gave 2.4 mV for each device, XMcmbias 2.1, XMcmbiasref 1.6, each input tail half 1.6, each fold source 1.4, XMcmtail 1.2, XMcmctrl 1.1 and each fixed sink 1.05 mV, 10.2 mV root sum in all, with a systematic -7.5 mV. Two attempts:
  1. The error pair as a 5T amplifier (lvt pmos of 80 um2 at L = 2 um, 1 uA a side, long nmos mirror load) whose output drove the ctrl sinks, with a series 48 kohm and 3.3 pF to agnd on that node for the loop's zero. The sensitivity run read 1.85 mV, but the CM loop had the amplifier's mirror pole and the sinks' gate capacitance on a high-impedance node. ota_loop read 50.2, 54.2 and 43.5 degrees of CM margin at tt, ss and ff (schematic), and with the sinks back at w = 4 um, l = 4 um (w = 2, l = 2 cost 1.6 dB of A0) 43.6, 46.9 and 37.7. Sweeps of the resistor (32 to 144 kohm), the capacitor (3.3 to 6.2 pF) and the sinks found no set above about 50 degrees at all three corners without a much larger capacitor, so it was taken back. The same circuit showed an asymmetric AC solution at tt, where ota_loop read 52 degrees of differential margin against 76 with KLU or with rshunt set, so the sparse solver's ordering from 1 Hz can mislead on such a node.
  2. The diode-load pair stays as the fast path, and a slow integrating trim path is added. This is the design now. A second 5T amplifier on the same inputs (XMtrimsense and XMtrimref, lvt pmos of 80 um2 at L = 2 um, 1 uA tail, loads of w = 4 um, l = 10 um) integrates on 1.6 pF (XCtrim) at cm_trim, and XMtrim takes about 2 uA out of cm_ctrl at balance. The fast tail went from 10 to 15 uA, so that cm_ctrl still gives each ctrl sink 5 uA with the trim current taken out. The trim path has a DC gain of several hundred and hands over to the fast path near 300 kHz, so the fold currents' mismatch is divided by that gain and only the trim pair and its loads are left. A first cut at 0.5 uA with loads of w = 1 um, l = 20 um read 1.73 mV in the sensitivity run and 1.79 mV of CMFB sigma in the centre bench (schematic, at 37cd205), but those loads could not be drawn as a common centroid with dummies within the block's width, so the loads became 10 um long and the current 1 uA (1.80 mV in the sensitivity run, trim pair 1.2 mV and trim loads 0.43 mV a device, systematic 0.02 mV).
  With `make core` at 30cddf3 (SIGNOFF PASS, extracted layout) ota_pm_extracted reads 69.9, 70.9 and 67.8 degrees at tt, ss and ff, and the CMFB 68.9, 71.3 and 66.1 degrees with its crossover at 2.8 to 3.3 MHz. ota_cm reads 0.33 dB at worst (ss, 85 C) and the supply current is 170, 149 and 191 uA (`signoff sim` of ota_loop and ota_cm on signoff/torrent_bridge.toml at 30cddf3, extracted). The output common mode at ss, -20 C and 1.71 V is 0.89996 V against 0.9 V at vcm (operating point of the ota_loop deck of that run, extracted), with 0.18 V across the trim tail. The centre bench reads 1.81 mV of sigma and 1.44 mV of mean, the CMFB alone 1.89 mV and 0.13 mV, and trigen's follower 1.18 mV (`signoff sim signoff/torrent_bridge.toml centre --corner tt -j 2` at 30cddf3, 30 samples, extracted OTA). The channel still works: the offset bench reads at most 5.57 mV over its 10 mismatch samples (`signoff sim` of offset at tt, 30cddf3), and the efficiency bench 88.4 % at 16.2 mW with 6.05 dB of gain, 0.16 % THD and no return to mute (`signoff sim` of efficiency at tt, 5a5cdb0, which changed only comments), both with the extracted OTA.

## loopnet

- **Input common-mode ripple of 0.166 V pp at ff and 5.0 V** with 24.7 pF of Ccm. Ccm is now four units (32.9 pF) on each input, which gives 0.142 V pp.
- **The integrators wound up to the rails while the output clipped.** The clipping bench (4 kHz at twice full scale, 2.7 V, tt, schematic, `signoff sim`) held the output clipped for two carrier periods after the tone came back into range, then undershot by 0.5 V, and took 27.5 us to track again; vop and von sat at 1.80 V and 0 V. Three attempts, each run the same way:
  1. Clamps from each output to ground and VDDA, gated by VREF (a 100/0.5 pmos and a 40/0.5 nmos). The OTA's class-AB output out-drove them and the outputs still reached the rails: 20 us.
  2. Clamps from each output into the summing node that it integrates, a VREF-gated switch in series with a MOSFET diode, so that the OTA needs to supply only the input current. Body effect put about 0.3 V on the diode's and the switch's thresholds, so they conducted only near the rail: 17.5 us.
  3. The same with the diodes and the upper switches in wells of their own: 12.5 us, and the outputs peak at 1.78 V. This is the design now. The row clip_recovery (at most 10 us) stays in signoff/pending with this figure.

## cmp

- **Output inverted.** There were three inverters after the gain node. The input pair gates were swapped.
- **Offset of 5 to 9 mV.** The L = 0.5 um summing mirrors ran at different Vds. They are now L = 1 um.
- **Mean delay of about 16 ns at tt.** The long-channel gain inverter slewed its output from a rail. It is now an L = 1 um inverter loaded by a three-high stack of the same unit, so that the two trip points track.
- **Delay of 16.5 ns at tt and 17.95 ns at ss at 0.28 V/us.** The three-high stack at x rested 9 mV below the trip point of the single gain inverter (body effect in the stack), and that inverter's output then rested 0.3 to 0.5 V away from the trip point of the short inverter after it. Together they made 1 to 2.4 mV of systematic offset, which at 0.28 V/us delays one edge by up to 8 ns. The stack's gates and the gain inverter's Miller capacitance also gave x a lag of about 5 ns. The gain inverter now has a 390 kohm res_high_po from its output back to x, so x and y rest at its own trip point, and the inverter after it is the same unit, so it trips where y rests. A run of `signoff sim` on the schematic reads 10.7, 13.2 and 10.2 ns at tt, ss and ff with VDDA at 1.71 V over 0.35 to 1.45 V common mode.
- **Offset of 1.5 mV at 0.35 V common mode** after that change. In the pmos pair's fold, xmd copied xld with 0.15 V more drain voltage and xmpx copied xmpd with 0.13 V more, and both errors added current. xmpd and xmpx are now W/L = 0.5 (w = 1, l = 2), so pd sits close to ap and the Vsg of xmpx close to vdda - x.
- **Offset sigma above 3 mV (open).** Thirty mismatch samples at tt with the kit's mismatch models (seeds 1 to 30, DC trip point, schematic) read 6.1, 4.0 and 4.7 mV at 0.35, 0.9 and 1.45 V common mode, against 8.0, 4.9 and 5.7 mV for the circuit before the delay repair. benches/cmp_offset.sp now makes that run, and the rows cmp_offset_035, cmp_offset_090 and cmp_offset_145 hold each sigma to the architecture's 3 mV (pending). Each signal crosses one or two diode-and-copy mirrors on its way to x, and the kit gives the lvt pmos more than three times the threshold mismatch of the standard nmos for the same area (10.9 against 3.4 mV um). A linear sensitivity run (each device's gate moved by 0.5 mV at the trip point) put 1.6 to 2.5 mV on each pmos mirror device at 1.45 V and about 2 mV on each nmos fold device and on each pmos input device at 0.35 V. One attempt, then taken back:
  1. A folded cascode with a single mirror in the signal path (30 kohm source resistors on it), long standard-Vt top sources of 72 um2, a standard-Vt nmos pair and a 60 um2 lvt pmos pair read 2.05, 1.11 and 1.26 mV (`signoff sim` of cmp_offset, 30 samples) and 8.0, 9.5 and 6.9 ns of cmp_delay at tt, ss and ff. In the channel's trigen bench it bent the triangle's ramp: the source's slope from 1.2 to 1.4 V read 3.3 % off its slope from 0.8 to 1.0 V at ss, 85 C, against 1.3 % with the circuit above, so triangle_slope_range failed. A 30 um2 pmos pair read 3.5 % and an lvt nmos pair 3.4 %, so neither input pair's gate capacitance alone explains it. At the 5 V/us ramp its delay also rose to 18.7 ns at ss, 85 C against 6 to 8 ns, because a large input pushed x toward vdda. The comparator is back to the circuit above, and the fold needs a design that does not load tri that way.
- **One edge of cmp_delay moved by up to 6 ns with bypass on** in that folded cascode, so the bench now turns bypass off after each reset. The circuit above reads the same with either setting (10.7, 13.1 and 10.2 ns at tt, ss and ff).

## trigen

- **Singular operating point at the self-cascode reference.** Its gates sat on a net tied to nothing. They are now tied to iref.
- **Triangle of 0.66 V pp** with a 70 um by 70 um capacitor. The capacitor was then made 68.4 um by 68.4 um, which gave 0.698 V pp at tt with the comparator and watchdog loads (67.27 um since the amplitude was centred, below).
- **The clock watchdog never tripped at ff and tripped at 1.30 V at ss, where the transient also aborted.** Its thresholds were transistor trip points referred to vdda, which process and temperature move the wrong way, and its weak pull-down left saturation near 1.3 V. Both thresholds are now a resistor drop from vref, compared by a small differential pair on each side, with self-cascoded bias copies. They sit at 0.20 to 0.31 V and 1.51 to 1.62 V over tt, ss and ff at both temperature ends.
- **The watchdog's bias moved the triangle mean by 20 mV.** A large triode sink on iref kicked the reference every cycle. The detector now compares the vref-side current, so its mirrors stay saturated.
- **The servo filter bent the triangle by 10 %.** Its 800 kohm resistor hung on tri and drew (tri - lp)/800 kohm, 0.44 uA at a vertex against the 5.4 uA ramp current, so each ramp slowed toward its far end. The trigen bench read the source's slope 10 % lower from 1.2 to 1.4 V than from 0.8 to 1.0 V (sink 9 %, tt, schematic, signoff sim of benches/trigen.sp). The resistor is now 12.8 Mohm and the capacitor 0.25 pF, which keeps the pole and cuts the error to 1.8 to 4.1 % (source) and 1.0 to 1.5 % (sink) over tt, ss and ff at -20 and 85 C. What remained came from the ramp source (next note).
- **The ramp source slowed toward 1.4 V.** Its self-cascode copied the pg reference, whose devices run at a W/L of about 2 and need 0.3 to 0.4 V across them, while at 1.4 V with VDDA at 1.71 V only 0.31 V is left above tri. A DC sweep of tri with the source switched onto it read 2.7 % less current at 1.3 V and 7.2 % less at 1.4 V than at 0.9 V (ss, 85 C, schematic), and the trigen bench read source errors of 1.8 to 4.1 %. The source now has its own reference (xna3, xnb3, xpa2, xpb2) and is a low-voltage cascode. Its mirror and cascode devices are 64 um by 2 um, so each saturates near 0.1 V, and the cascode gates sit a resistor drop (xrc, about 0.23 V) below the mirror gate, which holds each mirror device at 0.18 to 0.19 V at every corner. The drop is iref times a res_high_po, so it is a fixed fraction of VREF. The same sweep now reads 0.48 % less current at 1.4 V at ss and 85 C and 0.14 to 0.26 % at the other corners, and the trigen bench reads source errors of 0.58 to 1.15 % over tt, ss and ff at -20 and 85 C (`signoff sim`, schematic, at 5f39a42). The sink is unchanged at 1.03 to 1.53 %, and the up and down slopes match within 0.12 %. The new reference costs one more ramp current from VDDA (idd_ua 55.3 uA against 50.6 uA at ss and 85 C). A standard-Vt version was flatter still, but its cascode gate fell to 0.34 V at ss and -20 C, where the nmos copy that feeds it loses current.
- **A filter capacitor sixteen times too large did not lower the servo's margin in the first cut.** The capacitor hung on tri through 800 kohm only, so it added to the capacitance that the servo integrates on and its crossover fell with the filter pole. A patched run read no undershoot at all (tt, schematic, 1 pC step). With 12.8 Mohm and 0.25 pF the same mistake (4 pF) leaves tri and lp far apart, and trigen_loop reads 41.5 degrees at tt, 39.8 at ss and 43.1 at ff, so it is the planted fault of trigen_pm (tests/faults/servo_filter_cap.patch). The real servo reads 63.1, 62.2 and 63.7 degrees (schematic, signoff run of the fault check on a configuration holding trigen_pm alone).
- **Triangle amplitude of 0.523 V at ss and 85 C** (0.928 V at ff and -20 C). The ramp source was not the cause: at ss and 85 C the triangle only reaches 1.17 V, where the old source had lost about 1 % near the top of each ramp, and with the new source the amplitude read 0.524 V. The spread comes from res_high_po and the MIM capacitor at their corners and from the resistor's temperature coefficient, 1.771 to 1 against the window's 1.778 to 1, so only centring is left. Ctri is now 67.27 um square, which gives 0.541 V at ss and 85 C and 0.958 V at ff and -20 C, about 0.2 % inside each limit (`signoff sim`, schematic, at 5f39a42). The crossings spread wider, and no Ctri fits them into the window. Ff devices with high res_high_po and MIM at 85 C (ff_rc_high) read 0.530 V, 1.9 % short, while ss devices with low passives at -20 C (ss_rc_low) read 0.958 V. Most of the difference to ss at 85 C is the bias block, whose V-to-I loop leaves x 21 mV under VREF at ff_rc_high (2.4 % less current, schematic operating point) against 2 mV at ss and 85 C.
- **trigen_loop could not measure the servo at ff with the new source.** With the bypass of unchanged devices on, the per-period mean of tri wandered by up to 0.9 mV from one period to the next, and the settle test read 1.14 % of the 99 mV step against its 1 % (0.40 % with the old source). The same run without bypass reads 0.001 %, so trigen_loop turns bypass off, as ota_loop does. It then reads 62.6, 62.3 and 63.1 degrees at tt, ss and ff (`signoff sim`, schematic, at db17162), and with the planted servo filter fault applied to a copy 38.5, 38.1 and 39.4 degrees.
- **After a power-up from zero the triangle took about 8 us to reach the watchdog's window.** With en low the bias sends no current, so tri sat near ground, and the level servo slews it up on half a microampere. clk_ok, and with it the mute, came 8 us later than with the supplies already up, and the OTA input common mode at ss with a 0.8 V input common mode fell to 0.817 V 20 us after en (start-up bench, `signoff sim`, schematic). An nmos switch now holds tri at VREF while iref is down; hand-over comes 47 us after en again, and the common mode reads 0.896 V, still 4 mV short of its row.

- **clk_ok fell for 2 us just after en, and the OTA input common mode at ss with a 0.8 V input common mode read 0.896 V against its 0.9 V row.** With the bias off, the low detector's tail nodes (the pair's own wells and its 3.7 Mohm resistor) sat near ground. When the bias started, nl's pull-up ran at once while the tail current still charged those nodes, so nl read tri as below the window until about 2 us later. clk_ok dropped, reset ctrl's synchroniser and kept the bridges low until 6 us after en, so the common mode was still climbing 20 us after en. A 50 us start-up run with the detector nodes saved (ngspice on the deck that `signoff sim` wrote, ss, 0.8 V input common mode) showed it, and two repairs were tried on the same deck: an nmos holding the tail nodes near 1 V while the bias is off shortened the drop to 1.1 us, and a 0.29 pF capacitor on nl removed it but slowed the low detector's response to a stopped clock to 6 to 8 us and beyond the trigen bench's window at ss, 85 C. The design now holds the tail nodes at about 1.15 V with lvt switches (no more current with en low, 219 uA from VDDA against 220 uA before) and puts 0.1 pF on nl. clk_ok stays high through start-up, hand-over comes 43.5 us after en in place of 47.3 us, and the start-up bench reads 0.922 V (`signoff sim`, ss, vcm_in = 0.8, schematic except the extracted OTA). A clock stopped low is now detected in 3.3 to 4.6 us in place of 1.8 to 2.5 us (trigen bench, tt, ss and ff at both temperature ends), against the 10 us of clock_watchdog.

- **The triangle's mean moved the bridges' common-mode duty.** Only the level servo, a proportional transconductor of about 1 uS into tri, holds the triangle's mean, so a mismatch between the ramp's source and sink copies leaves the mean off VREF by half their difference over that transconductance, with the servo pair's own offset on top. Thirty mismatch samples of the trigen bench at tt (`signoff sim` with a sample row on trigen.tri_mean_v added to a scratch copy of the configuration, schematic, at e1db793) read a mean of 0.794 to 1.011 V, a sigma of 58 mV, with the amplitude at 0.665 to 0.746 V. The integrators' common mode sat on VREF, so every millivolt between the two moved both bridges' duty together, and at 2.7 V with the smallest triangle a shift of more than 97 mV leaves too little modulation for full scale. Two repairs were weighed:
  1. An integrating level servo, so the mean itself sits on VREF. tri already integrates, so it has to be a PI servo, and its integral zero must sit well under the servo's crossover (about 17 kHz) to keep trigen_pm. The slow mode then settles with a time constant of 60 us or more, so a sample needs 500 us or more to settle to a millivolt, which a CI bench of 30 samples cannot afford, and the integrator's pair adds its own offset. Not built.
  2. The integrators' common mode follows the triangle's own mean. This is the design now. A follower in trigen (a 5T amplifier with a 32 um2 standard-Vt nmos pair in weak inversion and long lvt pmos loads, about 0.14 uA, 5 pF on its output, pole near 60 kHz) copies lp onto tri_cm, and tri_cm drives the OTA's vcm pin in place of VREF. lp carries the mean with the 400 kHz ripple cut by the servo filter, and the follower's gate adds little to lp, so trigen_loop reads 60.8, 60.7 and 60.9 degrees at tt, ss and ff against 62.6, 62.3 and 63.1 before, and the planted servo filter fault still reads 38.4, 38.0 and 39.3 degrees (`signoff sim` of trigen_loop, schematic, at 30a4a0b). tri_cm is held at VREF while the bias is off, as tri is. The first cut took its tail from two w = 0.42 um, l = 20 um devices in series, and the trigen bench found no operating point at ss at either temperature; four w = 1 um devices in series converge.

  The bench centre (bias, trigen, the extracted OTA in its network with the bridge outputs held at VBAT/2 and hold on) reads the offset that is left, the integrators' output common mode less the triangle's mean, from 60 to 80 us. Over 30 mismatch samples at tt (`signoff sim` of centre, at 30a4a0b, 344 CPU s) the triangle's mean has a sigma of 49 mV and the offset 11.7 mV, against the 3.6 mV of the row centre_offset. The follower adds 1.2 mV of sigma and 1.3 mV of mean. The rest, 11.6 mV of sigma and -5.0 mV of mean, is the OTA's own CMFB (12.0 mV with the OTA's schematic), whose pair XMcmsense and XMcmref are lvt pmos of 20 um2 at L = 0.5 um. That alone breaks the row, so it stands in signoff/pending until the OTA's CMFB pair is redrawn. The CMFB has since gained an integrating trim path, and the row is met (ota, above). At three sigma it is still 35 mV, against the 97 mV of headroom at 2.7 V, so full scale no longer clips. The triangle's mean itself is as before, so its vertices still come closer to the watchdog's thresholds on some samples. With the follower the trigen bench reads 0.541 to 0.958 V of amplitude, at most 0.17 % of slope mismatch and at most 1.38 % of slope range (`signoff sim`, tt, ss and ff at -20 and 85 C, schematic, at 30a4a0b), and clkstop reads 2.57 us of clock_watchdog and 0.146 mA of clock_loss_current (ss and ff). The power bench on the two samples furthest from VREF holds full scale (doc/crossings.md).

## predrv

- **Dead time of only 0.64 and 0.44 ns.** The gate-sense inverters tripped about 0.3 V early and the delay chain was short. The sense inverters are skewed harder and two long-channel inverters were added to each path.
- **Both outputs rose to 0.97 V during a fast battery ramp at ff.** At VBAT of about 0.85 V the long sensor load was below threshold, so the sensor node lagged VBAT, read VDDA as good, and the unset level shifter turned the high side on. A 200 fF MIM capacitor from the sensor node to vbat now holds the node at VBAT during the ramp.
- **Dead time of 1.33 ns at ss, -20 °C and VBAT 5.0 V, and 3.88 ns at 2.7 V.** The dead_time rows are set at 3.6 V, and at 5.0 V the falling edge read 1.33 ns (doc/crossings.md, crossing 1), under the 1.5 ns floor. `signoff sim` of the bridge bench at 63ff889 (schematic) read 3.75 and 3.62 ns at tt and 2.7 V against 1.56 and 1.34 ns at 5.0 V, so the spread over the battery alone nearly filled the window. The off-sense inverters, the long-channel delay inverters and the gate buffers all ran from VBAT, and every stage sped up with it by a similar factor. Now each off-sense inverter charges (ng side) or discharges (pg side) its output from a fixed current, mirrored from a res_high_po reference on VDDA (1.1 uA at ss, 1.5 uA at tt and 2.0 uA at ff), through a switch that the sensed gate closes near its threshold. The long-channel inverters are minimum buffers now. The buffer trips at about half of VBAT, so this part of the delay grows with the battery while the gate paths speed up, and the sum stays nearly flat. Without VDDA there is no current, so the high side can never turn on, and vdda_low bypasses the current sink of the pg side so that the low side still does. The rows dead_time_rise_battery, dead_time_fall_battery and bridge_overlap_battery hold the dead time at 2.7 and 5.0 V. Every figure from here on comes from `signoff sim` at eb00e33 on the schematic. Over tt, ss and ff at -20 and 85 °C and 2.7, 3.6 and 5.0 V, and at the six crossings of doc/crossings.md, the bridge bench reads 1.75 to 3.11 ns of dead time with no overlap (table below). At the locked corners the gate edges moved by 0.14 ns at most, and in every run they stay under 4 ns. The reference costs about 8 uW for each pre-driver, since the bench's idle pre-driver at tt and 3.6 V draws 77.5 uW against 69.5 uW at 63ff889. The VDDA-good behaviour is unchanged. vdda_good trips at 1.24 V at ss and 1.43 V at ff as before, and the sequence bench reads at most 0.2 nA in the receiver at ss and ff.

| Corner | Rising edge, 2.7 / 3.6 / 5.0 V | Falling edge, 2.7 / 3.6 / 5.0 V |
|---|---|---|
| tt, 27 °C | 2.16 / 2.14 / 2.64 ns | 2.01 / 2.19 / 2.63 ns |
| ss, -20 °C | 2.42 / 2.41 / 2.98 ns | 2.09 / 2.33 / 2.84 ns |
| ss, 85 °C | 2.57 / 2.60 / 3.11 ns | 2.33 / 2.53 / 3.10 ns |
| ff, -20 °C | 1.80 / 1.77 / 2.12 ns | 1.75 / 1.89 / 2.22 ns |
| ff, 85 °C | 1.92 / 1.89 / 2.24 ns | 1.89 / 2.00 / 2.41 ns |

- **The start-up row gave no figure at ff once the pre-driver took its VDDA-referenced timing** (clean-clone CI run at f9abd95). After hand-over the output's per-period mean at ff (5.0 V, 85 °C) wobbles in pairs of opposite sign by up to 22 mV, so it never stays within the 20 mV band that the architecture sets for start-up. The same run with the pre-driver before that change (`signoff sim`, ff) wobbled by up to 20.0 mV and passed at 46 us only because its last ten periods stayed inside the band. The row stood in signoff/pending, and the pre-driver kept the new timing, which holds the dead time at both battery ends. The wobble turned out to be the simulator's, not the pre-driver's (Simulator set-ups tried, The start-up wobble at ff).

## Benches and measurement

- **ota_loop read 35 degrees of CM margin at tt with bypass on.** With bypass=1 in the spice options the OTA's operating point settled with 16.5 mA of supply current at tt (and 18 mA at ff), in place of about 165 uA. ota_loop now turns bypass off before its operating point, which gives 164 uA and 81.1 degrees again.
- **ota_cm read 119 to 126 dB of gain deviation once the benches ran with bypass.** The deck turned bypass off once, before its sweep, but each `reset` in the sweep brings back the deck's options, so every operating point after the first settled with bypass on, in the wrong state that ota_loop once showed. The deck now turns bypass off after each `reset`, and reads 0.33 dB again at ss (`signoff sim`, tt and ss).
- **make crossings refused four bridge runs once the bench had rows at 2.7 and 5.0 V.** A crossing that did not name its battery took the rows' own, so the bridge bench ran at three batteries there and printed three lines of figures where one was expected. Each crossing now names the battery of its conditions, and the bridge bench runs once per crossing.
- **CI ran out of time on a slower machine.** There the channel simulated at about 3.9 CPU seconds per microsecond alone (the first 60 us of the ripple bench at tt took 232 s), and slower with eight runs side by side, so the 420 and 540 us records passed signoff's 30 minutes a run and CI stopped after 98 minutes. The tone now starts at 100 us, after hand-over, so that ctrl does not wait for a zero crossing of a full-scale tone, and each record ends 290 us after it (400 us in all, from 420 and 540); start-up runs for 160 us. The long benches have 60 minutes a run.
- **Shoot-through read 14.6 pC with no overlap.** The product of the two supply currents counted the charge of the off device's output capacitance. The bridge bench now counts only while both gates are past their thresholds.
- **Bridge Ron read wrong at ss.** 10 mA through a 100 um PMOS left the linear region. The bench now uses 50 mA through the whole bridge.
- **ota_loop read a notch of the feedback network as the loop crossover.** The network's feedback factor has a notch near 2.2 kHz (about -79 dB at ff), where the loop gain dipped to about 1 dB with the OTA before the trim path (schematic). With the CMFB trim path the output common mode sits 7 mV closer to vcm, the clamps in loopnet move a little, and at ff the dip reached -0.14 dB (schematic), so the first fall through 0 dB was taken at 2.2 kHz and the bench printed 214 degrees. The bench now takes the last fall, the loop's real crossover near 7 MHz, which reads 73.4 degrees at ff on the schematic for both OTAs.
- **ota_loop moved the OTA input common mode to 1.125 V.** The first bench drove hold high to get a DC path. It now keeps hold low (the run state) and centres the outputs with a servo behind the loop break.
- **Triangle phase margin read wrong.** The first version subtracted the low-frequency phase. It is now 180 degrees plus the phase at crossover.
- **trigen_loop read a ringing servo as well damped.** It recorded 80 us after its 1 pC step and took the final value from the last four periods, which on a servo that rings for 300 us still fall toward the first undershoot. With the planted fault below it read 66.8 degrees at tt where the repaired bench reads 41.5. The bench now waits 350 us before the step, so that even a ringing servo has left its start-up, and records 440 us after it, and torrentmeas.bench prints no margin unless the per-period mean has settled (the last 16 periods within 1 % of the peak deviation of their final value, and that final value within 1 % of the level before the step, since a charge step leaves the equilibrium where it was).
- **The tone records measured settling more than distortion.** Each tone record began 10 us after hand-over, only 5 us after the tone started from zero, against a slowest loop time constant of about 5 us at 2.7 V and the receiver's L/R of 3.1 us. The clean-clone CI run at f9abd95 read 0.17 to 0.40 % THD on these records against 0.07 % on a record that waited 20 us. torrentmeas.bench now finds the tone's start in the input difference (the first point past a tenth of its peak, less the time a sine takes to get there) and starts each tone record 25 us after it, or 10 us after hand-over if that is later. The tone starts at 36 us, just after hand-over. The efficiency run at tt then read 0.169 % THD and 6.046 dB (`signoff sim` with the ctrl and records of 2a74add and the amplitude of 0.508 before the deck's correction to 16.0 mW, schematic except the extracted OTA), against 0.28 % and 6.05 dB in the CI run at f9abd95.
- **The ripple row keeps its whole tone period.** Its worst pieces had sat near the tone's two zero crossings in the clean-clone CI runs, so a record of half a tone period through both crossings was tried: both figures were printed from each run, the worst over the whole period and the worst over the pieces from 10 us before the first crossing to 10 us after the second. At tt (`signoff sim` of the ripple bench, schematic except the extracted OTA) the two agreed at -20 C (0.4254) but not at 85 C (0.4114 over the whole period, 0.4078 over the half period), so the whole period stays. The saving would have been small in any case: a tone that starts from zero crosses zero for the second time 250 us after its start, so the run could only have ended 16 us sooner, 5 % of it.

## ctrl

- **The divider flop dropped or added about one tri_clk edge in a hundred inside the channel.** The same netlist alone never did. The kit's standard-cell netlists carry no junction areas and no wiring capacitance, so the flop's storage nodes had almost none, and the clock edge's charge injection flipped the slave latch in simulation. The build now extracts each standard cell that ctrl uses from the kit's layout with Magic, so the cells are simulated with their junctions and wiring,.
- **The hand-over flop fell back to mute for one period at 5.0 V, one carrier period in a hundred.** The flop flipped with no clock edge, inside a single 7 ns time step that ngspice took across a comparator and bridge edge. With the default truncation-error tolerance (trtol = 7) the step was accepted although the flop's nodes had moved from one stable state to the other. With trtol = 1 the 85 C runs were clean, but the -20 C runs at 5.0 V aborted with too small a time step at the source node of the pre-driver's output stage. A 2 ns step ceiling with the default tolerance ran through but still flipped the flop four times. Every bench now runs with Gear integration and trtol = 1, which ran the -20 C case clean (0.42 slope ratio, no bad period) at 1.7 CPU seconds per microsecond.
- **The hand-over flop still flips with Gear at the default tolerance.** With Gear, trtol = 7 and the bypass of unchanged devices, every one of eight 540 us runs (ripple at tt, ss and ff at both temperature ends, power at tt and ss) fell back to mute one to six times, and the ss, 85 C ripple run gained a bad period from it. A run saved with the flop's inner nodes (power bench, tt, 2.7 V) shows the cause: in one 4 ns step across an edge of cmp_n, with the clock high, the master and the slave latch of sel and the loop through hold and the D logic all solved to the other state. Newton found the latch's other equilibrium, and the truncation-error check passed the step because those nodes hold under 1 fF, whose charge is below ngspice's charge floor (chgtol = 1e-14 C). Two tries that did not help: a kit buffer between the flop and the gates that take sel beside a comparator output (still two to five returns a run), and a 50 ns step ceiling (returns then lasted up to 145 us, since ctrl waits for the comparators to agree with the pattern). chgtol = 1e-16 brought the nodes into the check, but a 400 us run then took over 30 minutes on a busy core. The benches now run with Gear, bypass and chgtol = 1e-15, meant to hold those nodes about as tightly as trtol = 1 did and the large nodes as loosely as trtol = 7. It did not remove the flips: in a clean-clone run of .ci/run with that setting, the tone runs at tt and ss returned to mute one to six times, and of the ff runs only the ripple run at -20 C did, once; the efficiency run at tt read a THD of 0.38 % against 0.04 % in the earlier trtol = 1 run, and the ripple runs at tt gained 2 and 1 bad periods, and a 400 us run still took about 40 minutes on a busy core. This is still open (signoff/pending, handover_flip). torrentmeas.bench prints mute_returns, the count of rises of hold after hand-over, on every tone bench, so each run shows whether it was hit.
- **Hand-over waited up to 20 us longer with a full-scale signal.** During mute the hold path gives the integrator a gain of two, so with the signal present the comparators agree with the mute pattern only near the signal's zero crossings. This is intended, since hand-over then happens without a step, and the channel benches run long enough for it.
- **A comparator edge could fall on the edge that samples it.** ctrl sampled cmp_p and cmp_n straight into sel at a triangle vertex, on the view that neither comparator switches there. That holds at zero input, where they switch in mid-ramp, but with a signal present during mute an integrator output can sit at a vertex level, and its comparator then switches close to the vertex. A run with a full-scale 4 kHz tone from en (the efficiency deck at tt with amp = 0.75 and t_tone = 2 us, run by ngspice on the deck that `signoff sim` wrote, schematic except the extracted OTA) put an edge of cmp_p 0.02 ns from the rising clock edge at 108.75 us, inside any flop's setup and hold window, and sel drives both the pwm mux and hold. The agreement with the mute pattern is now sampled into a flop of its own (agree_q), and sel takes agree_q at the next vertex, so a metastable sample has a whole clock period to resolve. Hand-over comes one vertex later, at 35.0 us in place of 33.75 us. The same run handed over at 112.5 us, 14.5 us before the tone's zero crossing, with no return to mute. The start-up bench prints the margin at zero input (sample_margin_ns).
- **A mute of 12 carrier periods cost every channel run of CI 11 us it did not need.** The mute must bring the OTA input common mode from 2/3 of the input common mode to its operating point, with a time constant of 9 us. After hand-over at zero input the comparators give the same in-phase pattern as the mute, so the common mode goes on settling in the same way, and the mute needs only to bring it inside the OTA's input range. The mute is now 15 clocks (7.5 carrier periods), which leaves about 0.06 V of a 0.6 V step at hand-over and keeps the counter at 4 bits: ctrl went from 11 flops to 10 and from about 427 to 380 transistors. The start-up bench at tt read a lowest mute common mode of 1.049 V (0.998 V with a 0.8 V input common mode) against the 0.90 V of its rows, and settled 23.5 us after en; the logic bench and the reset test pass with the new count, and the hand-over fault still fails the logic bench.
- **Gating ctrl's clock after hand-over saved no simulation time.** Every flop but the divider now takes its clock through the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), closed by sel, so the counter, the synchroniser, agree_q, sel and the mute pattern's flop stop toggling after hand-over. This is ordinary practice for logic that has finished its work. It was tried as a lever on CI's cost: the idle deck at tt (118 us, 73 us after hand-over) took 229 CPU s with the ctrl of e1db793 and 235 s with the gate and the agreement flop above, two runs side by side (`signoff sim`, schematic except the extracted OTA), with the same figures (0.748 mW). The bypass of unchanged devices already skips the quiet flops, and the time steps are set by the clock, comparator and bridge edges, which the gate does not remove. The gate is kept, since it costs nothing and the flops it stops include sel, whose latch returned to mute in earlier runs.

## Model and agreement

The agreement bench first took the fundamental of outp - outn by a DFT over one whole 4 kHz period, as the tone benches do, so its channel ran the efficiency deck's 312 µs. At tt that run took 1,620 CPU s on this machine with no other run beside it, and CI runs it at three corners. A least-squares sine over half a tone period of the raw outp - outn was tried next and rejected: on a test signal of a 1.2 V sine with a 0.8 V square carrier at 800 kHz it read 1.208 V, because over half a tone period the carrier's first moment in each period does not cancel. The fit now runs on the means of whole carrier periods, which carry no switching, and reads that signal within 0.1 %. On the 312 µs run at tt the half-period fit gave 1.0161 V against 1.0180 V from the whole-period DFT, and the model 1.0207 V against 1.0208 V, so the error moved from 0.28 % to 0.45 % against the row's 3 %. The deck now runs 190 µs.

`make datasheet` first refused the values of a real sign-off run ("no idle or efficiency figure at tt"). Its tests had used places written as run folders are named (tt_vbat_3.6), while signoff's values.csv writes them with spaces (tt vbat=3.6), so no place read as a corner. The reader now takes either, with a test on signoff's own forms.

The model's THD at 1 kHz and 16 mW reads -72.9 dB at tt and -71.1 dB at ss on the nominal parameters, closer to the -70 dB row than the plan's budget of -73 dB for four sources suggested. Splitting it by parameter group (`make budget`) shows that the largest share is the OTA's bandwidth, which the plan did not budget: with all else ideal a single-pole OTA of 20.7 MHz gives -76.3 dB and one of 1 GHz the model's floor of -100.6 dB (design review R24). No circuit was changed for it.

## Simulator set-ups tried

Each run below is the ripple deck at tt, 5.0 V and -20 °C, run by ngspice directly on the deck that `signoff sim` wrote, with four to seven runs side by side on the 8-core machine. The first window (0 to 30 us) ends before hand-over, so it gives the cost of start-up and mute only and no mute_returns. The step ceiling is the fourth argument of `tran`. Without it ngspice caps the step at the deck's 10 ns print step.

| Method and options | Step ceiling | Accepted points, 0 to 30 us | CPU s / us | mute_returns |
|---|---|---|---|---|
| Gear, bypass, chgtol = 1e-15 (the set in CI) | 10 ns | 8,386 | 9.7 | not reached |
| the same, ctrl's extracted capacitors left out | 10 ns | 8,486 | 8.7 | not reached |
| Gear | 10 ns | 6,174 | 9.3 | not reached |
| Gear, trtol = 1 | 10 ns | 10,757 | 13.4 | not reached |
| ngspice's defaults (trapezoidal) | 10 ns | 4,944 | 6.6 | not reached |
| bypass | 10 ns | 4,946 | 6.1 | not reached |
| ngspice's defaults | 50 ns | 2,681 | 4.4 | not reached |
| bypass | 100 ns | 2,450 | 4.6 | not reached |
| chgtol = 1e-15, bypass | 50 ns | 3,737 | 5.2 | not reached |
| trtol = 1, bypass | 50 ns | 5,955 | 7.7 | not reached |
| Gear | 50 ns | 3,932 | 6.8 | not reached |
| Gear, bypass, chgtol = 1e-15 | 50 ns | 6,104 | 8.6 | not reached |
| Gear, trtol = 1 | 50 ns | 8,621 | 11.8 | not reached |
| KLU with ngspice's defaults, with bypass, with the CI set, and with Gear and trtol = 1 | 10 ns | | none finished in 13 minutes | not reached |

Two things set the cost. With the default tolerances the step sits at its 10 ns ceiling for most of each carrier period (about 250 of the 430 points a period), so a 50 ns ceiling cuts the points by 46 % and the time by a third. Gear and the low charge floor instead add steps under 0.1 ns at each bridge edge (1,650 of the 3,057 points from 20 to 30 us with the CI set, 350 with the defaults), and there the ceiling helps little. Leaving out ctrl's extracted capacitors saves only 10 %, and each Newton iteration costs 7 to 9 ms whatever the set.

The same deck run to 250 us, so that 162 us follow hand-over at 87.5 us, shows what a 50 ns ceiling does to the hand-over flop. The six runs below were started side by side.

| Method and options | Step ceiling | Accepted points, 0 to 250 us | CPU s / us | mute_returns after hand-over |
|---|---|---|---|---|
| ngspice's defaults | 50 ns | 20,128 | 5.0 | 7 |
| bypass | 50 ns | 21,897 | 4.4 | 6 |
| chgtol = 1e-15, bypass | 50 ns | 30,606 | 5.3 | 8 |
| chgtol = 1e-15 | 50 ns | 30,056 | 5.7 | 4 |
| Gear | 50 ns | 34,424 | 7.1 | 9 |
| trtol = 1, bypass | 50 ns | 62,394 | 8.8 | 2 |

Every set with the 50 ns ceiling returned to mute, trtol = 1 twice and the others four to nine times in 162 us, against one to six times in 290 us for the CI set at a 10 ns ceiling. The flip therefore grows with the step size, which fits the cause given above (Newton finds the latch's other equilibrium inside a long step), and a longer ceiling alone is no cure. The returns often come in pairs about 1.2 us apart.

### With the 16-period mute

ctrl's mute was then cut from 32 to 16 carrier periods, so hand-over comes at 47.5 us on this deck, and the deck was run again by ngspice with the flop's inner nodes saved (six to eight runs side by side). Each row is one run from t = 0; "iterations per us" counts ngspice's transient Newton iterations, which set the cost on any machine.

| Method and options | Step ceiling | Run (us) | Accepted points | Iterations per us | CPU s / us | Hand-over (us) | mute_returns after it |
|---|---|---|---|---|---|---|---|
| ngspice's defaults (trapezoidal) | 50 ns | 150 | 12,213 | 624 | 2.26 | 47.5 | 5 in 102 us |
| bypass | 50 ns | 150 | 12,221 | 591 | 1.80 | 47.5 | 7 in 102 us |
| Gear, bypass, chgtol = 1e-15 (the earlier CI set) | 10 ns | 150 | 50,667 | 1,791 | 5.19 | 47.5 | 1 in 102 us |
| ngspice's defaults | 10 ns | 150 | 22,930 | 712 | 2.91 | 34.4, during mute | 1 in 116 us |
| ngspice's defaults | 20 ns | 200 | 21,443 | 617 | 1.93 | 47.5 | 2 in 152 us |
| chgtol = 1e-16 | 10 ns | 150 | 33,982 | 1,052 | 3.42 | 33.1, during mute | 0 in 117 us |
| chgtol = 1e-16 | 50 ns | 150 | 26,593 | 955 | 3.06 | 47.5 | 4 in 102 us |
| chgtol = 1e-16, bypass | 50 ns | 150 | 25,313 | 961 | 2.42 | 47.5 | 7 in 102 us |
| chgtol = 1e-17 | 50 ns | 150 | 38,494 | 1,233 | 3.73 | 47.5 | 3 in 102 us |
| chgtol = 1e-17, bypass | 50 ns | 150 | 37,921 | 1,279 | 3.15 | 47.5 | 4 in 102 us |
| Gear | 50 ns | 150 | 19,993 | 876 | 2.66 | 47.5 | 4 in 102 us |
| Gear, chgtol = 1e-16 | 50 ns | 150 | 49,026 | 1,817 | 5.76 | 47.5 | 4 in 102 us |
| xmu = 0.3 (damped trapezoidal) | 50 ns | 150 | 13,218 | 641 | 1.93 | 47.5 | 9 in 102 us |
| gmin = 1e-10 | 10 ns | 200 | 30,904 | 788 | 2.35 | 43.1, during mute | 3 in 157 us |
| gmin = 1e-10 | 20 ns | 200 | 22,299 | 656 | 2.16 | 47.5 | 8 in 152 us |
| gmin = 1e-10 | 50 ns | 150 | 13,443 | 537 | 1.57 | 47.5 | 1 in 102 us |
| gmin = 1e-9 | 10 ns | 200 | 31,398 | 809 | 2.49 | 47.5 | 5 in 152 us |
| gmin = 1e-9 | 50 ns | 200 | 17,080 | 609 | 1.86 | 47.5 | 10 in 152 us |
| gmin = 1e-9, bypass | 50 ns | 200 | 18,325 | 545 | 1.37 | 47.5 | 5 in 152 us |
| trtol = 1 | 50 ns | 70 | 16,206 | 1,339 | 4.87 | 47.5 | 0 in 22 us |
| reltol = 1e-4 | 50 ns | 70 | 19,470 | 1,626 | 6.59 | 47.5 | 0 in 22 us |
| chgtol = 1e-16, bypass, reltol = 5e-4 | 50 ns | aborted at 122 | | | | 47.5 | 2 in 74 us |

No set was sound. Every run long enough to show it fell back to mute after hand-over, and three runs with a 10 ns ceiling handed over during mute (sel rose with no clock edge, before the counter was done), which is as unreachable a state. The runs with trtol = 1 and reltol = 1e-4 were too short to tell, and cost two to three times as many iterations per microsecond as the defaults. The run with reltol = 5e-4 stopped with "timestep too small" at the pre-driver's high-side drive node, 4 ns after a return to mute. Four diagnostic runs narrowed the cause, each on the deck with the 50 ns ceiling and the defaults, whose first return comes at 53.110 us:

- ctrl on an ideal supply of its own: the same return at the same 53.110 us, so VDDA's wiring is not the path.
- ctrl's extracted capacitors left out: still two returns in 22 us.
- a kit buffer pair between the flop and the gates that take sel: still four returns in 102 us.
- itl4 = 4 in place of 10: a run identical to the point, so this ngspice does not end a time point's Newton loop at that count.

The saved nodes show three kinds of return: both latches of the flop flipping in one step across a comparator and bridge edge (clock high); the slave alone flipping in a 1.3 ns step after a comparator edge (clock low, Gear); and a flip in a quiet stretch with no edge anywhere, in the first point after the step was cut from 50 ns to 0.79 ns, a cut by 64 that two failed Newton solves in a row give. In one of those the synchroniser's flop (go) collapsed in the same step as sel. A return with no edge nearby, and two flops at once, point at ngspice restarting a failed time point from its last Newton iterate rather than from the prediction, so that a failed solve elsewhere can leave a latch in its other state; this is not settled.

Three efficiency runs (tt, 3.6 V, 16 mW, 335 us: the nominal run and the first two mismatch samples) then compared the two cheapest candidates. With the defaults and a 20 ns ceiling the nominal run returned to mute four times, for long enough that it read a gain of 4.6 dB and a THD of 32 %, and an idle run gained a bad period. With the defaults and the 10 ns ceiling of the decks' print step the same three runs returned 1, 0 and 1 times and read 6.05 to 6.07 dB and 0.13 to 0.29 % THD, at about 710 Newton iterations per microsecond (860 to 920 CPU seconds a run, eight side by side).

The benches now run with ngspice's defaults and the 10 ns ceiling: about 710 iterations per microsecond against 1,791 for the earlier set, which brings CI within its time. The returns stay open in signoff/pending, and the rows mute_returns_efficiency, mute_returns_power and mute_returns_ripple make every run show them.

### Two CI runs of one circuit, two sets of returns

Two clean-clone runs of `.ci/run` (commits 7f9de6e and 0676ce2, which differ only in tests and documents) gave different returns to mute: the efficiency runs returned 3, 1 and 1 times at tt, ss and ff in the first and 0, 2 and 1 in the second, the ripple run at tt, -20 °C 0 and then 2 times, and the switching row read bad periods in three runs and then in four. Magic writes each extracted cell's capacitors in a different order on each run, so ngspice solved the same circuit with its elements in another order, and the flop flipped elsewhere. That the same circuit flips at different places with its elements reordered is one more sign that the returns are numerical. scripts/netlist_spice.py now sorts each cell's capacitors by their nodes and value and numbers them again, so one layout gives one netlist and CI the same figures on each run.

The first run with the sorted capacitors (commit 3d66bb3, 35 minutes) returned to mute 4, 5 and 2 times in the efficiency runs (tt, ss, ff), never in the power runs, and 0 to 5 times in the ripple runs, and its ripple run at tt, -20 °C handed over at 40.6 us, during mute, with no return after.

### The simulator build

The ngspice that this machine puts on PATH (ngspice 45 in /usr/local/bin) lists `--enable-predictor` among its compilation options (`version -f`). In ngspice's public source, such a build starts each time point's Newton iteration from a predicted solution in place of each MOSFET's own extrapolation of its last two points, and after a rejected time point the MOSFETs take their first voltages from the node vector that the failed solve left. Debian's ngspice package (44.2) is built without it. The same decks, run by the two builds on the ripple deck at tt, 5.0 V and -20 °C (hand-over at 47.5 us, each run from t = 0, four to eight runs side by side):

| Build | Method | Step ceiling | Run (us) | Iterations per us | mute_returns after hand-over |
|---|---|---|---|---|---|
| 45, predictor | trapezoidal | 50 ns | 150 | 624 | 5 in 102 us |
| 44.2 | trapezoidal | 50 ns | 150 | 498 | 1 in 102 us |
| 45, predictor | trapezoidal | 10 ns | 150 | 712 | 1, and hand-over during mute at 34.4 us |
| 44.2 | trapezoidal | 10 ns | 150 | 680 | 0, but hand-over during mute at 46.9 us |
| 45, predictor | Gear | 50 ns | 150 | 876 | 4 in 102 us |
| 44.2 | Gear | 50 ns | 150 | 773 | 0 in 102 us |
| 44.2 | Gear | 10 ns | 150 | 1,087 | 0 in 102 us |
| 44.2 | trapezoidal, trtol = 1 | 50 ns | stopped at 104.5 (time step too small) | 2,536 | 0 in 57 us |

The efficiency deck at tt (3.6 V, 335 us, trapezoidal, 10 ns ceiling) returned once on the predictor build and never on 44.2, with the same figures otherwise (88.52 and 88.56 % efficiency, 6.068 dB gain, 0.13 and 0.12 % THD).

The one return of 44.2 with the trapezoidal rule was of another kind: in a single 42 ns step clk_ok fell with sel and go, although clk_ok comes from detectors that move on nanoamperes into femtofarads and need microseconds to fall. The early hand-over of 44.2 with the 10 ns ceiling was the master latch of sel flipping while its clock held it opaque, in the step where both comparators switched. Both are solver states that the circuit cannot reach, and neither came back with Gear. Gear damps the point-to-point ringing that the trapezoidal rule can leave on stiff nodes of tiny capacitance, which would explain it, but that path is not shown.

The benches therefore run on Debian's build with Gear and a 50 ns step ceiling. `make sim` links /usr/bin/ngspice into build/sim after checking that its build has no predictor, and CI and `make bench` put that folder first on PATH. On that set-up, with the OTA still a schematic, the ripple run at tt, -20 °C (335 us) read no return and no bad period, 0.416 slope ratio, the power run at ss 35.3 mW and 0.105 % THD with no return, and the efficiency run at ff 87.3 % and 6.016 dB with no return. The clean-clone CI run that the README cites is the full check over every run.

The clean-clone CI runs on that set-up still returned to mute: twice in 16 tone and clipping runs at 71e6699 (the efficiency run at ss and the ripple run at tt, -20 °C, which gained 4 bad periods), and five times at 4c24662 (three in the power run at ss, one each in the efficiency run at ss and the ripple run at ss, -20 °C, with no bad period). The set-up is far better than the predictor build's, but not yet sound, and handover_flip stays open.

### Bypass, and three returns taken apart

Bypass (bypass = 1, which skips the evaluation of a device whose terminal voltages have not moved) was then tried on that set-up. Eight tone and clipping runs went through `signoff sim` at c31c234 with bypass, eight side by side, against the same runs of the clean-clone CI run at 4c24662 without it (the same circuit and decks; that clipping run ran alone at the end of CI).

| Run | Without bypass: seconds, returns | With bypass: seconds, returns |
|---|---|---|
| power, ss | 1,203, 3 | 919, 0 |
| efficiency, ss | 1,111, 1 | 838, 1 |
| efficiency, tt | 1,186, 0 | 825, 0 |
| ripple, ss, -20 °C | 1,251, 1 | 972, 0 |
| ripple, ss, 85 °C | 1,201, 0 | 911, 0 |
| ripple, tt, -20 °C | 1,161, 0 | 842, 2 (4 bad periods) |
| ripple, tt, 85 °C | 1,157, 0 | 852, 0 |
| clipping, ss | 767, 0 | 678, 0 |

Bypass took 23 to 31 % off each run. The figures moved by no more than the returns explain: the power run at ss read 35.31 mW and 0.26 % THD with no return, against 34.89 mW and 0.55 % with three, and the efficiency run at ss 89.48 % against 89.45 %. The returns did not go: five in these runs without bypass, three with it, in other runs.

The power deck at ss was then cut to 140 µs, which holds the three returns of the CI run, and run by ngspice directly with sel, go, the clock and both comparator outputs saved, eight runs side by side. "Transient seconds" is ngspice's own count for the transient.

| Method and options | Step ceiling | Newton iterations | Rejected points | Transient seconds | Returns in 140 µs |
|---|---|---|---|---|---|
| Gear (the set before bypass) | 50 ns | 115,642 | 6,202 | 563 | 3, at 108.93, 115.23 and 137.82 µs |
| Gear, bypass (the set now) | 50 ns | 116,453 | 6,216 | 407 | 0 |
| Gear | 20 ns | 124,168 | 6,293 | 606 | 0 |
| Gear, bypass | 20 ns | 127,364 | 6,552 | 445 | 0 |
| Gear, chgtol = 1e-15 | 50 ns | 204,735 | 16,022 | 1,058 | 0 |
| Gear, bypass, chgtol = 1e-15 | 50 ns | 211,612 | 16,763 | 788 | 0 |
| Gear, reltol = 3e-4 | 50 ns | 242,631 | 19,988 | 1,182 | 0 |

The first run returned at the same three times as the CI run, to the nanosecond, so one set-up gives one answer for one deck, and any other set-up moves the returns elsewhere. A run without returns over this stretch shows only that it missed these three. The saved nodes show one mechanism in all three. In a single step of 5.3 to 11.4 ns a comparator output began to switch (cmp_p rose at 108.93 µs, cmp_n fell at 115.23 and 137.82 µs), and in the same step sel fell from 1.71 V to 0.01 V while go and the clock stayed high and steady. With the clock high the master latch of sel is opaque, so the master flipped with no clock edge and no bridge edge in that step. In those steps the comparator's output moved by 1.7 V, 0.6 V and only 0.1 V, so at 137.82 µs the latch flipped while the logic that reads the comparator had barely moved, which no path through an opaque latch allows in the circuit. The truncation check accepted each of these steps, since the latch's nodes hold under 1 fF and a full swing of them stays under ngspice's charge floor (chgtol = 1e-14 C). With chgtol = 1e-15 the stretch ran clean, but at 1.8 times the Newton iterations, which CI's time cannot carry, and the earlier CI set with that floor still returned on other decks (Simulator set-ups tried, above). Bypass cuts the cost of each iteration (407 against 563 transient seconds for the same 116,000 iterations), not their number.

The benches now run with bypass. ota_loop and ota_cm turn it off before each operating point, since with it the OTA's operating point can settle in a wrong state (Benches and measurement, above).

### The clean-clone run at f9abd95

The clean-clone CI run at f9abd95 (bypass, 40 minutes 50 seconds) returned to mute twice in 14 tone and clipping runs (the efficiency run at tt and the ripple run at ss, -20 °C), and its ripple run at tt, -20 °C read 3 bad periods with no return at all. There ctrl's divider flop missed one toggle at the clock edge at 245.00 µs, in a 0.38 ns step, so tri_clk stayed low for a whole clock period, tri ramped on down to 0.04 V, and outn made no edge for three carrier periods while the level servo brought tri back. A real flop toggles at every edge, so this is the same simulator state as the returns, in another latch of ctrl, and the switching row stands in signoff/pending with them.

### The start-up wobble at ff

The start-up bench at ff (5.0 V, 1.89 V, 85 °C, `signoff sim` at e1db793, schematic except the extracted OTA) gave no figure, because after hand-over the output's per-period mean never stayed within its 20 mV band. The means of the 17 periods after hand-over read 12.5, -13.3, 7.2, -0.1, -0.0, -0.0, -2.5, 0.1, 0.0, 0.0, 20.2, -16.1, -22.3, 19.6, 0.0, -18.1 and 17.9 mV, against at most ±8 mV at tt and ss. At 5.0 V a mean of 20 mV is a differential pulse of 10 ns in one carrier period. The idle bench showed the same at ff (alternation_mv of 39.7 mV at 5.0 V and 5.0 mV at 3.6 V, `signoff sim` of idle at ff at 20389b7, whose decks are those of e1db793).

The deck that signoff wrote was run again by ngspice with both comparators' inner nodes, ctrl's mux outputs, the pre-driver gates and both outputs saved, and each ramp was timed from tri's crossing of vop and von through cmp_p and cmp_n, pwm_p and pwm_n to outp and outn. The delay from pwm to the bridge output read either 5.4 ns or -0.1 ns, and 50 of the 76 edges after hand-over read the latter. No pre-driver passes an edge through its buffers and its break-before-make in -0.1 ns. Each of those edges lay inside one accepted step of 5 to 10 ns in which the comparator output, the mux, the pre-driver's gate and the bridge output all switched, so they read as simultaneous. For example, in the step from 96,913.7 to 96,919.0 ns cmp_p rose and outp went from 0 to 4.98 V. cmp_n crossed 1.7 ns later, by then in steps of 0.1 ns, and outn rose the full 5.4 ns after pwm_n, so a 1.7 ns difference at the comparators' inputs became 10.2 ns at the outputs. When both crossings fell into one such step, both outputs switched in it and no pulse came out at all, which the loop saw as a dead zone near zero input and hunted across. At idle the comparators cross about 40 ns before the clock's falling edge on the rising ramp and 40 ns after it on the falling ramp. All but two of the rising ramp's crossings fell in a step of 9.0 to 9.7 ns, and the falling ramp's, where ngspice was still growing the step again from the clock edge's breakpoint, in steps of 0.04 to 5.6 ns. The truncation check at trtol = 7 passed those steps.

Each diagnosis was run on a scratch copy of that deck, three side by side with other runs on the machine:

| Change | Accepted points | Largest change of the mean between adjacent periods | Pre-driver delay, pwm to output | CPU s |
|---|---|---|---|---|
| none (Gear, bypass, trtol = 7, 50 ns ceiling) | 13,693 | 41.8 mV | -0.11 to 5.46 ns | 186 |
| cmp_n on an ideal 10 µA bias and an ideal copy of tri | 14,777 | 37.8 mV | -0.11 to 5.47 ns | 247 |
| trtol = 3 | 20,795 | 3.4 mV | 2.52 to 5.45 ns | 289 |
| trtol = 2 | 26,458 | 2.2 mV | 5.39 to 5.45 ns | 372 |
| trtol = 1 | 33,437 | 2.6 mV | 5.42 to 5.44 ns | 429 |
| 5 ns step ceiling | 34,472 | 2.4 mV | 4.08 to 5.46 ns | 391 |

Giving one comparator its own bias and its own triangle left the alternation and the one-step edges as they were, so neither kickback into the shared tri nor the shared bias line is the path. With a tighter truncation check every edge took its real delay and the means stayed within ±2 mV. At trtol = 3 some edges still lost up to 2.9 ns. trtol = 2 is the loosest of the settings tried that gave every edge of this run its 5.4 ns, so the idle and start-up decks now set it before their transient. No circuit was changed. The two decks cost about twice the accepted points of before, and the tone decks keep trtol = 7, whose per-edge error of up to one step stays in their figures as before.

With trtol = 2 in both decks, `signoff sim` at 2766a05 (schematic except the extracted OTA) reads a settle_us of 46.0 µs at tt, ss and ff, the first carrier period after hand-over, and the means at ff stay within -1.3 to 1.2 mV after hand-over (-0.8, 1.2, -0.1, -0.5, 1.1, -0.6, -1.3, -0.5, 0.4, -0.7, -0.8, 1.2, -1.0, -0.8, 0.7, -0.5 and 0.2 mV). The idle bench's alternation_mv, the largest change of the mean between adjacent carrier periods over the idle record, reads 2.20, 1.20 and 3.74 mV at tt, ss and ff at each corner's own battery, against 39.7 mV at ff before, and the row idle_alternation holds it to 10 mV. A start-up run took 300 to 340 CPU s and an idle run 350 to 420 CPU s, three side by side, against about 190 and 240 s with trtol = 7.

### CPU seconds for a two-core machine

A machine of this project may have only two cores, and CI has 120 minutes, so the whole `.ci/run` must stay within 9,000 CPU seconds before the model's runs and 12,000 with them. The clean-clone run at f9abd95 spent about 16,960 CPU seconds in its benches alone. Three levers were tried, each measured with `signoff sim` on this machine (schematic except the extracted OTA).

| Lever | Run | Before | After |
|---|---|---|---|
| Clock gate on every flop of ctrl but the divider, after hand-over | idle deck at tt, 118 us, two runs side by side | 229 CPU s | 235 CPU s |
| Mute of 12 carrier periods, tone at hand-over, records cut to what they measure | efficiency at tt; idle at tt | 809 CPU s (325 us, CI at f9abd95); 229 CPU s (118 us) | 598 CPU s (312 us); 199 CPU s (98 us) |
| Step ceiling of 100 or 200 ns in place of 50 ns | first 20 us of the idle deck at tt | 14,424 Newton iterations | 14,253 and 14,279 |
| Coarse, then fine sweep for the comparator's trip point | cmp_offset, 3 samples | 43 CPU s | 8 CPU s, the same figures within 0.005 mV |

A profile of the channel (`rusage all` on the first 20 us of the idle deck at tt) shows why the set-up has little left to give. The circuit has 4,657 equations, 2,489 of them from ctrl's extracted cells, because the kit's MOSFET models carry a body resistor network (rbodymod = 1) with internal nodes on every device. Device evaluation takes 57 % of the time, factorisation 26 % and the solve 8 %, and a quarter of all time points are rejected. Half of the accepted steps are under 0.11 ns, and most of those sit within 20 ns of a bridge output edge: each output swings 3.6 V in about 0.6 ns, and ngspice takes about 60 steps of 0.02 to 0.3 ns to pass it and grow its step again. That cost is set by the power stage's own edges, not by a tolerance, and the tone records cannot be shorter than their one 4 kHz period plus settling. The 13 tone and clipping runs alone took 11,838 CPU s side by side on 8 cores, so the budget is not met (ci_cpu in signoff/pending).

#### Where a channel run's time goes

A later machine ran the channel about twice as slowly per core as the one above, and eight runs side by side each took 2.3 times as long as one run alone, so eight cores did the work of about 3.5 (the first eight channel runs of a clean-clone run of ba7eba8 each passed 48 CPU minutes, against about 1,250 CPU s for the efficiency run at tt alone). Each ngspice process holds 535 MB. The kit's models take their sheet resistance and threshold shift from each instance's own size, so ngspice keeps a model of its own for every transistor, and each Newton iteration walks about a thousand of them through memory. The time then follows the number of transistors more than the activity. Each probe below is the first 40 us of the efficiency deck at tt (start-up, mute and hand-over at 35 us), run by ngspice on the deck that `signoff sim` wrote, three to five runs side by side, so only the figures of one table row set against each other count.

| Change to the deck | CPU s | Newton iterations | Accepted, rejected points |
|---|---|---|---|
| none (alone on the machine) | 152 | 31,841 | 5,758, 1,993 |
| none (five runs side by side) | 217 | 31,841 | 5,758, 1,993 |
| itl4 = 40 | 220 | 31,841 | 5,758, 1,993 |
| vntol = 1e-5 | 219 | 31,817 | 5,872, 2,021 |
| abstol = 1e-10 | 219 | 32,299 | 5,835, 1,985 |
| none (four runs side by side) | 244 | 31,841 | 5,758, 1,993 |
| a second ctrl on the same inputs, its outputs on dummy loads | 439 | 32,626 | 5,863, 1,988 |
| a second ctrl with every input held low | 434 | 32,729 | 5,867, 2,028 |
| a second pair of predrv and hbridge on the same pwm, with its own receiver | 308 | 33,376 | 6,035, 2,067 |
| none (three runs side by side) | 226 | 31,841 | 5,758, 1,993 |
| ctrl's extracted capacitors left out | 212 | 34,979 | 5,877, 1,953 |
| ctrl's coupling capacitors moved to ground | 242 | 34,458 | 6,065, 2,144 |
| none (three runs side by side) | 242 | 31,841 | 5,758, 1,993 |
| the ngspice of the machine's PATH (45, with the predictor) | 258 | 34,648 | 5,699, 1,934 |
| the OTA's 119 extracted fingers merged into 52 devices with nf | 219 | 32,786 | 5,885, 2,043 |

A larger iteration limit per point changed nothing, so the rejected points fail the truncation check, not Newton. ctrl's 466 transistors cost about as much as the other 401 and the resistors and capacitors together, and a copy of ctrl held still costs as much as one that switches, because bypass saves the evaluation of a quiet transistor but not the walk through its model. Synthesising ctrl to count carrier periods with a 4-bit counter and to copy tri_clk in a latch gave 426 transistors in place of 466 (Yosys onto the same cells), since its nine flops of 28 transistors stay, so it was not taken. The merge of the OTA's fingers was taken (doc/ota_layout.md): it changes no device's binning, size or junctions and reads ota_loop within 0.15 degrees, and it costs each channel run about a tenth less.

#### The allocator, the records and the mute

The time per Newton iteration pointed at memory more than arithmetic (the walk through a model per transistor, above), so three memory set-ups were compared on the first 10 us of the efficiency deck at tt, run by ngspice on the deck that `signoff sim` wrote. Every run below took the same 7,557 Newton iterations, and a 3 us run wrote raw data equal to the bit with glibc's allocator and with jemalloc, so none of them changes a figure.

| Set-up | Transient seconds |
|---|---|
| glibc's malloc (one of four runs side by side, one of each of the first four set-ups, with one more ngspice run on the machine) | 51.6 |
| jemalloc (Debian's libjemalloc2, by LD_PRELOAD), of the same four | 28.4 |
| tcmalloc (libtcmalloc-minimal4), of the same four | 33.4 |
| glibc with transparent huge pages (glibc.malloc.hugetlb = 1), of the same four | 47.0 |
| glibc's malloc, four of eight runs side by side | 55.2, 56.3, 63.2, 63.3 |
| jemalloc, the other four of those eight | 40.9, 44.2, 50.0, 52.2 |
| jemalloc, eight runs side by side | 41.7 to 44.4 |

With eight runs side by side jemalloc took about a quarter off each run, so `make sim` now writes build/sim/ngspice as a two-line script that runs Debian's ngspice with jemalloc preloaded. Huge pages through glibc gave nothing with eight runs side by side (63.4 s against 65.1 s on average in an earlier pair of eight). The KLU solver, which Debian's build carries but does not choose, cut the factorisation from 22.4 to 10.5 s in a pair of runs side by side but added 4 % Newton iterations, took 12 % off in all, and warned that dynamic gmin stepping failed at the operating point; since KLU runs with the earlier set-up had not finished 30 us in 13 minutes (Simulator set-ups tried, above) and any change of solver moves the flops' numerics, it was not taken. ngspice's source cannot be fetched on this machine (Debian's pool serves it no source package), so no build without the predictor and with other options was made.

The records were then cut to what their rows measure:

- The mute is 15 clocks in place of 24 (ctrl, below), so hand-over comes at 23.75 us at tt and 27.5 us at ss, and every tone starts at 25 us in place of 36 us: 11 us less in every channel run.
- The ripple row's worst pieces lie near the tone's zero crossings. In all six ripple runs of the clean-clone run at 2926651 the worst piece of the whole tone period lies within 30 degrees of a zero crossing, and the worst within those windows equals the worst of the period (0.4232, 0.4127, 0.4214, 0.4020, 0.4284 and 0.4283, computed from the runs' raw files with torrentmeas.ripple). The ripple tone now starts at its peak, and the record ends 30 degrees past the second zero crossing, so the deck runs 235 us in place of 312 us. The earlier try of half a tone period (design review R16) ended before the second crossing's window and moved the worst at tt, 85 C.
- The idle_alternation rows at ss and ff take their record from the start-up runs, which are idle after hand-over at the same corners and batteries with the same trtol = 2; the start-up deck runs 112 us in place of 100 us, and the idle bench runs at tt alone, two runs of 102 us fewer.

`signoff sim` at tt of each changed bench at 94e071d (schematic except the extracted OTA, seven to ten runs side by side, all with glibc's allocator) gave the same figures as the clean-clone run at 2926651 within their spread: ripple at -20 C 0.4237 (0.4232) with no bad period and no return, efficiency 88.39 % and 6.05 dB (88.41 %, 6.05 dB), start-up 23.5 us (36.0 us, shorter by the mute) with the mute common mode at 1.049 V, idle 0.738 mW and 2.42 mV of alternation, agreement 0.61 % (0.52 %), and clock loss 0.15 mA with clk_ok falling 2.5 us after the stop. The ripple run took 1,547 s against 2,558 s at 2926651.

The clean-clone run of `.ci/run` at 94e071d, with all three changes, took 3,811 s and 27,607 CPU s, against 7,751 s and 56,931 CPU s at 2926651 on a machine of the same kind, and its bench runs 26,841 s against 55,958 s (the README's table). No tone or clipping run returned to mute or gained a bad period, and every row moved by no more than its spread: ripple 0.437 worst (ff, -20 C; 0.428 at 2926651), efficiency 87.0 % worst, start-up 23.5 us, agreement 1.20 % worst, idle alternation 6.58 mV at ff (5.61 mV). It is still over CI's 45 minutes and 12,000 CPU seconds (ci_cpu in signoff/pending).

#### The solver, and the clock edges that ngspice steps across

The KLU solver had been left out twice: runs of an earlier set-up with it had not finished 30 us in 13 minutes (Simulator set-ups tried), and a later pair of runs gained only 12 % with a warning at the operating point (above). It was tried a third time, and it is not taken.

Its operating point is not to be trusted. With KLU, ngspice's dynamic gmin stepping failed on the efficiency deck at tt and the true gmin stepping after it ended on a state that the circuit cannot hold: VDDA at 1.7136 V behind its 0.5 ohm source, so 170 mA drawn, tri_clk at 0.79 V and VREF at 0.78 V, from which every transient started. With gmin stepping off, source stepping failed at tt, 27 C and ngspice's transient operating point then found a plausible state, but with both steppings off the transient operating point stopped with "timestep too small" at tt, 85 C, and on the ripple deck at ff, -20 C even with every supply at zero. With every supply at zero (the start-up deck at t = 0) KLU's operating point left the bias amplifier's inner node at 0.38 V and tri at 0.25 V, where Sparse 1.3 gives 0 V, and 5 us later the two integrator inputs still sat at 0.41 and 0.22 V, where Sparse gives 0.67 V on both: in DC the nodes behind off devices are tied down by gmin alone, and KLU solved them badly. That start moved the start-up run at tt to 28.5 us and its mute common mode to 1.004 V (23.5 us and 1.049 V with Sparse).

In the transient every node carries its devices' capacitance, and there the two solvers agree. The tone, offset, idle and clock-loss decks were therefore made to power the channel up from zero in their first microsecond and to start the transient from zero with uic, so that no operating point is solved. From that start the start-up deck at tt read 23.5 us, hand-over 22.2508 us after en and a mute common mode of 1.0245 V with KLU and 1.0246 V with Sparse. The start-up deck itself would have kept Sparse and its operating point: started from zero, with its inputs at their common mode only from t = 0 and not before the supplies rise, its mute common mode at ss with 0.8 V input common mode read 0.874 V, against the row's 0.90 V and 0.928 V from the operating point (the integrator inputs charge through Rin from t = 0 and start the mute at about 0.6 V in place of 0.67 V; a design that must start within 1 us of its input common mode would need a longer mute or a faster common-mode path).

The cost was measured on the first 40 us of the efficiency deck at tt (start-up, mute, hand-over and 15 us of tone), four runs with Sparse and four with KLU side by side on the 8 cores, each run by ngspice on the deck that `signoff sim` wrote (its operating point as above, so the cost of the transient alone counts):

| Solver | Transient seconds, four runs | Newton iterations | Accepted, rejected points | Load, factor, solve seconds (first run) |
|---|---|---|---|---|
| Sparse 1.3 | 191.0, 198.1, 187.7, 199.5 | 35,924 | 5,981, 2,138 | 115.7, 48.7, 13.5 |
| KLU | 128.9, 143.6, 134.9, 147.5 | 32,941 | 5,639, 1,992 | 88.4, 22.2, 5.9 |

KLU halves the factorisation and the solve, and the load falls with them, since each Newton iteration walks less memory while eight runs share the machine's 8 MB of cache: 28 % off each run. A pure arithmetic loop ran at the same speed alone and eight side by side, where a channel run alone took 24.2 s for its first 10 us and 51 to 56 s with eight side by side, so the cost of eight side by side is the shared cache and memory; jemalloc's transparent huge pages (thp:always) and a single arena without thread caches changed nothing.

The clean-clone run of `.ci/run` at 3d8c1df, with KLU and the zero start in those decks, was green in 3,151 s (52.5 minutes) and 22,538 CPU s, its bench runs 21,738 s (ripple 4,912, efficiency 2,898, offset 2,553, start-up 2,512 with Sparse, power 2,468, agreement 1,659). No tone or clipping run returned to mute and no ripple run had a bad period. But its efficiency run at tt read 87.94 % and 0.65 % THD against 88.39 % and 0.16 % with Sparse, and its raw file shows why: at the clock's rising edge at 122.500 us the divider flop did not toggle, tri_clk held for a whole clock period, and two carrier periods were bad. No row judged that run's carrier periods, so the run passed, with a state that the circuit cannot reach in it (design review R9).

Its cause is ngspice's step control at the clock edges, and it is the same with both solvers. After each breakpoint ngspice cuts the next step to a tenth of the time to the next breakpoint, so the clock's 1 ns ramp is crossed in steps of 0.1 to 0.2 ns. At 9 of the 240 rising edges of the efficiency run at tt (122.50, 156.25, 245.00, 247.50, 248.75, 268.75, 270.00, 290.00 and 291.25 us) the time point lands on the ramp's start without that cut, and the next step crosses 0.25 to 0.77 ns of the ramp at once. At those edges the time point sits exactly on the decimal instant, where at the others it sits one unit in the last place later; why ngspice then skips its cut is not settled. The same nine edges show it in the Sparse run at 94e071d and in the KLU run at 3d8c1df (which adds one at 135.00 us), so they follow the clock's floating-point instants, not the solver. With Sparse the flop toggled at all nine; with KLU it did not at 122.50 us. The divider's missed toggle in the clean-clone run at f9abd95 (above) came at 245.00 us, one of these edges. `.option minbreak=1e-15` changed nothing there. KLU is therefore not taken: its run is deterministic, so every CI run would carry that miss.
