# Integrator OTA layout

The OTA of spice/ota.spice is drawn by scripts/ota_layout.tcl, a Magic Tcl script that places the PDK's own device generators (`sky130::sky130_fd_pr__nfet_01v8_draw` and its siblings, the high-poly resistor, the MIM capacitor and `sky130::guard_ring`) and wires them with straight metal. `make core` runs the script, which writes build/ota/ota.gds, and then `signoff run signoff/ota.toml`, which checks DRC (Magic full rules and the KLayout deck), LVS and extraction, and simulates benches/ota_loop.sp on the extracted netlist at tt, ss and ff. doc/ota_layout.png is made from the same GDS by `make ota-png` (`klayout -zz -r scripts/ota_png.py`).

![OTA layout](ota_layout.png)

## Floorplan

The block is one column of rows, 95 um by 395 um. Each row of devices sits on one centre line inside its own guard ring: a substrate tap ring on agnd around the NMOS and resistor rows, and an n-well tap ring on vdda, with one n-well over the whole row, around the PMOS rows. From the bottom:

| Row | Devices, left to right |
|---|---|
| NMOS mirrors | dummy, Msinkp, Mctrlp, Mtail1, Mbiasc, Mbiasp, Mcmctrl, Mbias, Mcmdump, Mstackp, Mcmbias, Mtail2, Mctrln, Msinkn, dummy |
| input pair | dummy, Minp and Minn as two 6-finger diffusions, dummy |
| class-AB NMOS | dummy, Moutnp, Mfloatnp, Mdn2, Mdn1, Mfloatnn, Moutnn, dummy |
| PMOS mirrors | dummy, Mfoldp1, Mfoldn1, Mstackn, Mrefp, Mcascref, Mfoldn2, Mfoldp2, Mcmbiasref, Mcmtail, Mtrimtail, dummy |
| cascodes and class-AB PMOS | dummy, Mcascp, Mfloatpp, Mdp2, Mfloatpn, Mcascn, dummy |
| PMOS outputs | dummy, Moutpp, Mdp1, Moutpn, dummy |
| CMFB pair | dummy, Mcmsense and Mcmref as two 4-finger diffusions, dummy |
| trim pair | dummy, Mtrimsense and Mtrimref as two 4-finger diffusions, dummy |
| trim loads | dummy, Mtrimdiode and Mtrimload as two 2-finger diffusions, dummy, Mtrim |
| resistors, p side | dummy, Rsensep, Rcpp, Rcnp, dummy |
| resistors, n side | dummy, Rsensen, Rcpn, Rcnn, dummy |
| capacitors, p side | Ccpp, Csensep, Ccnp |
| capacitors, n side | Ccpn, Csensen, Ccnn |
| trim capacitor | Ctrim |

Above every row runs a routing channel with one horizontal metal2 trunk for each net of that row. Each terminal reaches its trunk by a straight vertical metal3 stub, and a capacitor's top plate by a metal4 stub. Inside a device, the gate contacts are joined by a metal1 bar above the device (below it for the second gate of a pair), and each source or drain net by its own metal2 bar across the diffusion. A net used in more than one channel is joined by a metal3 spine to the left of the rows. Every net is labelled in the top cell, on its spine or, where it has none, on its trunk.

## Matching

- The input pair is two diffusions of six fingers of 10 um by 1 um side by side, in the order ABBAAB and BAABBA (A is Minp). The tail is on every other strip, and both devices share one centroid.
- The CMFB pair (Mcmsense, Mcmref) is two diffusions of four fingers, AABB and BBAA. Each drain strip is shared by two fingers of one device, so the tail takes every outer strip.
- The trim pair (Mtrimsense, Mtrimref) sets the output common-mode offset, and it is drawn exactly as the CMFB pair, with L = 2 um.
- The trim loads (Mtrimdiode, Mtrimload) are two diffusions of two 2 um by 10 um fingers, AB and BA, with the drains outermost and agnd shared in the middle. Mtrim sits outside the right dummy, since its mismatch is taken up by the trim loop.
- In the mirror rows, the reference device sits in the middle with its copies placed in mirror pairs around it: Mbias between the tail halves and the sinks, Mrefp between the fold sources, which are placed ABBA (Mfoldp1, Mfoldn1, Mfoldn2, Mfoldp2).
- The class-AB stacks keep each replica beside the devices it copies: Mdn2 and Mdn1 between the two floating NMOS with the output NMOS outside them, Mdp2 between the two floating PMOS, and Mdp1 between the two output PMOS.
- Every matched row ends in a dummy of the same size on each side, with gate, drain and source on the row's supply, so LVS drops it.
- The resistor rows are 50 um segments of w = 1 um, with a dummy at each end. The p side and the n side are drawn as two rows in the same order, as are the capacitor rows (Miller capacitors at the ends, the sense capacitor in the middle).

### Diffusion edges

Each diffusion of the three pairs ends in a finger of one device on one side and of the other device on the other side, and reads the same from either end with A and B exchanged. Every finger of Minp therefore has a finger of Minn at the same distance from a diffusion edge, and each device has two edge fingers. In the input pair both outer strips of a diffusion are drains, one fold_p and one fold_n, so the outer drain junctions are shared equally as well. In the CMFB and trim pairs the outer strips all belong to the common tail, and in the trim loads each device has one outer drain strip on each diffusion. Half of each device's fingers have their drain on the left and half on the right, so a tilt of the implants cancels too.

The first layout had the input pair as ABBA ABBA ABBA on one diffusion. Both of its end fingers were Minp, with fold_p on both outer strips, so Minp alone took the edge stress and fold_p the outer junctions (the CMFB pair had the same fault in ABBA ABBA). Moving the dummies' gates onto that diffusion would not have mended the junctions. A dummy finger beside a fold_p strip is either shorted on fold_p, which leaves the outer junction on fold_p, or runs from fold_p to agnd, which leaks into fold_p alone. Neither pair can share both its centroid and its edges on a single diffusion, which is why each is split into two.

Magic's extraction writes ad, as, pd and ps for every finger, so the junctions can be checked in the extracted netlist. There Minp puts 11.6 um² and 82.3 um of drain junction on fold_p and Minn the same on fold_n, where the first layout gave fold_p 11.6 um² and fold_n 8.7 um². The CMFB pair's drains read 5.8 um² each, against 8.7 um² on cm_ctrl and 5.8 um² on cm_dump before. The trim pair puts 5.8 um² on trim_ref and on cm_trim, and the trim loads 1.16 um² on each. The kit's models carry the BSIM4 stress terms, but these act only through each finger's sa and sb, which Magic does not extract. The extracted netlist therefore simulates no edge stress and no well proximity at all, and their balance rests on the symmetry of the drawing.

## Sizes as drawn

Each transistor keeps the schematic's finger count, with the generator's width per finger equal to the schematic's w/nf. Each sense resistor (w = 1 um, l = 1000 um) is drawn as 20 segments of 50 um in series, which LVS merges back into l = 1000 um. In the extracted netlist every segment carries its own head resistance of about 0.38 kohm, so each sense resistor simulates about 7 kohm (2.3 %) above the single schematic device. The Miller resistors are single 50 um segments, as in the schematic.

LVS compares the layout with spice/ota.spice, which lost its estimated wire loads once the OTA was drawn. The extracted netlist carries the drawn wiring in their place, and every channel bench of signoff/torrent_bridge.toml simulates that netlist.

Magic extracts each finger as a device of its own, 119 in all. `make ota-layout` extracts the flattened layout itself (scripts/ota_extract.tcl, capacitance only) and scripts/merge_fingers.py then merges the fingers that share model, length, finger width, gate, body and both channel nets into one device with the summed width, nf and the sum of their junctions, which leaves 52 devices, the dummies included, with every one of Magic's 433 capacitors. Both configurations take that netlist through the `extracted` key, and signoff's LVS checks it against the schematic. The kit bins a device by its width per finger and draws its mismatch from its whole area, so the merged device simulates as its fingers did. Each device costs every time step of the channel about the same, so the merge took about a tenth off each channel run (the first 40 us of the efficiency deck at tt, three runs side by side: 219 CPU s against 242 s). ota_loop reads the same margins within 0.15 degrees. The ota_loop bench loads the extracted OTA with the schematic of the feedback network (spice/loopnet.spice, through `[spice] include` in signoff/ota.toml).

## Results

From `signoff run signoff/ota.toml` with the merged netlist above, on the working tree that was committed as 8a475d5 (SIGNOFF PASS). Every figure below comes from the extracted layout, with capacitance only.

| Figure | tt | ss | ff |
|---|---|---|---|
| ota_pm_extracted (deg, at least 60) | 69.9 | 71.1 | 67.7 |
| loop crossover (MHz) | 7.15 | 6.88 | 7.22 |
| GBW (MHz) | 16.7 | 16.3 | 16.3 |
| A0 (dB) | 89.5 | 91.3 | 85.4 |
| CMFB phase margin (deg) | 68.9 | 71.3 | 66.1 |
| CMFB crossover (MHz) | 3.09 | 2.84 | 3.25 |
| supply current (uA) | 170 | 150 | 189 |

| Check | Result |
|---|---|
| DRC, Magic full rules and KLayout deck | 0 errors |
| LVS | 59 devices (parallel fingers merged) and 8 ports match |
| area (bounding box) | 37,738 um² |
| wiring capacitance | 1,730 fF |

## Planted fault

tests/faults/ota_pair_gate.patch moves the gate of the fourth finger of the ABBAAB diffusion from inp to inn in the script, a slip in the finger order that leaves a clean DRC. signoff/ota.toml rebuilds the layout with it (`make -B ota-layout`) and expects LVS to fail, which it does: the layout then holds five fingers of Minp and one finger from inn into fold_p, which the schematic does not have.
