# Integrator OTA layout

The OTA of spice/ota.spice is drawn by scripts/ota_layout.tcl, a Magic Tcl script that places the PDK's own device generators (`sky130::sky130_fd_pr__nfet_01v8_draw` and its siblings, the high-poly resistor, the MIM capacitor and `sky130::guard_ring`) and wires them with straight metal. `make core` runs the script, which writes build/ota/ota.gds, and then `signoff run signoff/ota.toml`, which checks DRC (Magic full rules and the KLayout deck), LVS and extraction, and simulates benches/ota_loop.sp on the extracted netlist at tt, ss and ff. doc/ota_layout.png is made from the same GDS by `make ota-png` (`klayout -zz -r scripts/ota_png.py`).

![OTA layout](ota_layout.png)

## Floorplan

The block is one column of rows, 85 um by 327 um. Each row of devices sits on one centre line inside its own guard ring: a substrate tap ring on agnd around the NMOS and resistor rows, and an n-well tap ring on vdda, with one n-well over the whole row, around the PMOS rows. From the bottom:

| Row | Devices, left to right |
|---|---|
| NMOS mirrors | dummy, Msinkp, Mctrlp, Mtail1, Mbiasc, Mbiasp, Mcmctrl, Mbias, Mcmdump, Mstackp, Mcmbias, Mtail2, Mctrln, Msinkn, dummy |
| input pair | dummy, Minp and Minn as one 12-finger diffusion, dummy |
| class-AB NMOS | dummy, Moutnp, Mfloatnp, Mdn2, Mdn1, Mfloatnn, Moutnn, dummy |
| PMOS mirrors | dummy, Mfoldp1, Mfoldn1, Mstackn, Mrefp, Mcascref, Mfoldn2, Mfoldp2, Mcmbiasref, Mcmtail, dummy |
| cascodes and class-AB PMOS | dummy, Mcascp, Mfloatpp, Mdp2, Mfloatpn, Mcascn, dummy |
| PMOS outputs | dummy, Moutpp, Mdp1, Moutpn, dummy |
| CMFB pair | dummy, Mcmsense and Mcmref as one 8-finger diffusion, dummy |
| resistors, p side | dummy, Rsensep, Rcpp, Rcnp, dummy |
| resistors, n side | dummy, Rsensen, Rcpn, Rcnn, dummy |
| capacitors, p side | Ccpp, Csensep, Ccnp |
| capacitors, n side | Ccpn, Csensen, Ccnn |

Above every row runs a routing channel with one horizontal metal2 trunk for each net of that row. Each terminal reaches its trunk by a straight vertical metal3 stub, and a capacitor's top plate by a metal4 stub. Inside a device, the gate contacts are joined by a metal1 bar above the device (below it for the second gate of a pair), and each source or drain net by its own metal2 bar across the diffusion. A net used in more than one channel is joined by a metal3 spine to the left of the rows. Every net is labelled in the top cell, on its spine or, where it has none, on its trunk.

## Matching

- The input pair is one diffusion of 12 fingers of 10 um by 1 um in the order ABBA ABBA ABBA (A is Minp), so both devices share one centroid. The drains of the outer fingers face the dummies, and the tail is on every other strip.
- The CMFB pair (Mcmsense, Mcmref) is drawn the same way, ABBA ABBA on one 8-finger diffusion.
- In the mirror rows, the reference device sits in the middle with its copies placed in mirror pairs around it: Mbias between the tail halves and the sinks, Mrefp between the fold sources, which are placed ABBA (Mfoldp1, Mfoldn1, Mfoldn2, Mfoldp2).
- The class-AB stacks keep each replica beside the devices it copies: Mdn2 and Mdn1 between the two floating NMOS with the output NMOS outside them, Mdp2 between the two floating PMOS, and Mdp1 between the two output PMOS.
- Every matched row ends in a dummy of the same size on each side, with gate, drain and source on the row's supply, so LVS drops it.
- The resistor rows are 50 um segments of w = 1 um, with a dummy at each end. The p side and the n side are drawn as two rows in the same order, as are the capacitor rows (Miller capacitors at the ends, the sense capacitor in the middle).

## Sizes as drawn

Each transistor keeps the schematic's finger count, with the generator's width per finger equal to the schematic's w/nf. Each sense resistor (w = 1 um, l = 1000 um) is drawn as 20 segments of 50 um in series, which LVS merges back into l = 1000 um. In the extracted netlist every segment carries its own head resistance of about 0.38 kohm, so each sense resistor simulates about 7 kohm (2.3 %) above the single schematic device. The Miller resistors are single 50 um segments, as in the schematic.

LVS compares the layout with spice/ota.spice, which lost its estimated wire loads once the OTA was drawn. The extracted netlist carries the drawn wiring in their place, and every channel bench of signoff/torrent_bridge.toml simulates that netlist. The ota_loop bench loads the extracted OTA with the schematic of the feedback network (spice/loopnet.spice, through `[spice] include` in signoff/ota.toml).

## Results

From `make core` (`signoff run signoff/ota.toml`, SIGNOFF PASS). Every figure below comes from the extracted layout, with capacitance only.

| Figure | tt | ss | ff |
|---|---|---|---|
| ota_pm_extracted (deg, at least 60) | 70.6 | 71.5 | 68.4 |
| loop crossover (MHz) | 7.17 | 6.84 | 7.27 |
| GBW (MHz) | 16.9 | 16.2 | 16.6 |
| A0 (dB) | 89.5 | 91.2 | 85.4 |
| CMFB phase margin (deg) | 79.6 | 81.3 | 77.4 |
| supply current (uA) | 164 | 143 | 185 |

| Check | Result |
|---|---|
| DRC, Magic full rules and KLayout deck | 0 errors |
| LVS | 52 devices (parallel fingers merged) and 8 ports match |
| area (bounding box) | 27,888 um² |
| wiring capacitance | 1,361 fF |

## Planted fault

tests/faults/ota_pair_gate.patch moves the gate of the fourth finger of the input pair from inp to inn in the script, a slip in the finger order that leaves a clean DRC. signoff/ota.toml rebuilds the layout with it (`make -B ota-layout`) and expects LVS to fail, which it does: the layout then holds five fingers of Minp and seven of Minn.
