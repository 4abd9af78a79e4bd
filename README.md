# torrent-bridge

torrent-bridge is a filterless class-D earpiece driver for SKY130. It drives a 32 Ω receiver in series with 100 µH straight from a Li-ion cell (VBAT, 2.7 to 5.0 V) at 16 mW or more, from -20 to 85 °C. The loop is closed and naturally sampled, with three-level (BD) modulation at 400 kHz. The analog core runs from the SoC's 1.8 V rail (VDDA), which also brings an 800 kHz clock and a 0.9 V reference (VREF).

Every block is a hand-written SPICE subcircuit on the kit's devices, and the sequencer is synthesisable SystemVerilog mapped onto sky130_fd_sc_hd and simulated as the kit's cells, extracted from their layout with Magic. Nothing in or between the blocks is an ideal source, switch, delay or amplifier.

```
 inp ─Rin─┐                          ┌─ cmp_p ─┐        ┌─ predrv_p ─ hbridge_p ─┬─ outp ─┐
          ├─ ota (CMFB, class AB) ───┤         ├─ ctrl ─┤                         │      32 Ω
 inn ─Rin─┘   ▲ T network  ▲ Ccm     └─ cmp_n ─┘  mux   └─ predrv_n ─ hbridge_n ─┼─ outn ─┘ 100 µH
              └──────── Rfb from outp and outn ◄────────────────────────────────┘
 vref ─ bias (V-to-I, res_high_po) ─ trigen (switched ±I into Ctri, level servo, clock watchdog) ─ tri
 clk 800 kHz ─ ctrl (÷2 to tri_clk, enable sync, mute pattern, hand-over, hold)
```

The integrator's feedback is a capacitive T (C1 = C2 = 41.7 pF, Rz = 48 kΩ), so the loop filter is (ωu/s)(1 + ωz/s) with its zero at 40 kHz. Rin is two and Rfb one 500 kΩ res_high_po unit, and the triangle current is VREF over three such units, so the ripple-slope ratio depends on ratios of like devices only. We designed it for a ratio of 0.5 at 5.0 V, against the limit of 0.7.

## Results

Every figure below comes from one clean-clone run of `.ci/run` at commit f9abd95, that is one `signoff run signoff/torrent_bridge.toml`. The integrator OTA is its extracted layout (capacitance only, `make core`), and every other block is its schematic with estimated wire loads, ctrl as its synthesised standard cells extracted from the kit's layout. The benches ran on the simulator set-up below (Debian's ngspice, Gear, bypass, 50 ns step ceiling). "tt" is the typical corner at the row's conditions, and "worst" is the worst over tt, ss and ff. The rows that are judged on the model wait for it.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| gain_tt: gain at 4 kHz, 3.6 V | 5.5 to 6.5 dB | 6.05 dB | (tt only) | met |
| pout: output power, 2.7 V, full scale | ≥ 16 mW | 35.2 mW | 35.0 mW (ff) | met |
| pout_thd: THD at that power | ≤ 1 % | 0.28 % | 0.40 % (ss) | met |
| efficiency: 16 mW at 3.6 V | ≥ 75 % | 88.5 % | 87.2 % (ff) | met |
| ripple: slope ratio, 5.0 V, full scale, -20 and 85 °C, extracted OTA | ≤ 0.7 | 0.429, 0.414 | 0.439 (ff, -20 °C) | met |
| switching: bad carrier periods, 5.0 V, -20 and 85 °C | 0 | 3, 0 | 3 (tt, -20 °C) | missed, pending: a missed toggle of ctrl's divider flop in simulation (handover_flip) |
| offset: 10 mismatch samples | ≤ 20 mV | | 8.18 mV | met |
| idle: 3.6 V, input shorted | ≤ 2.0 mW | 0.75 mW | (tt only) | met |
| startup: power-up, then en to settled output | ≤ 200 µs | 46.0 µs | no figure at ff (46.0 µs at ss) | missed in that run: the output's per-period mean wobbled by up to 22 mV at ff, a simulator artefact since removed (below) |
| ota_pm: OTA loop in its network, extracted | ≥ 60° | 70.5° | 68.4° (ff) | met |
| ota_cm_pm: CMFB loop, extracted | ≥ 45° | 79.5° | 77.4° (ff) | met |
| trigen_pm: V-to-I loop and level servo | ≥ 45° | 62.6° | 62.3° (ss) | met |
| agreement, thd, psrr | model rows | | | pending: model not built |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | logic rows | | | pending: logic bench and flow not built |

The OTA's CMFB gained an integrating trim path after that run (doc/failures.md, ota). On its extracted layout ota_pm now reads 69.9° at tt and 67.8° at ff, and ota_cm_pm 68.9° and 66.1° (`signoff sim` of ota_loop at 30cddf3).

Each tone record begins 10 µs after hand-over, so it still holds some of the loop's settling, and the THD of these runs (0.17 to 0.40 %) reads higher than in runs that waited 20 µs (0.07 % at tt in the clean-clone run at 71e6699). The figure is far inside its row, and the specification's THD row is judged on the model.

The level servo's phase margin comes from the overshoot of the per-period mean of tri after a 1 pC step, recorded 440 µs after it and refused unless the mean has settled (review R11). The planted fault with a servo filter capacitor 16 times too large reads 38 to 39° at tt, ss and ff (`signoff sim` of trigen_loop on a patched copy, schematic, with the ramp source of now) and fails trigen_pm.

![receiver current over one 4 kHz period, and the integrator outputs against the triangle](doc/channel_tt.png)

The plot is drawn by `scripts/plot_channel.py` from the raw file of the efficiency bench's tt run in an earlier `signoff run` at commit 11da691 (schematic, trtol = 1, a 420 µs record with the tone present from the start, and the mute of 32 carrier periods of that time); it was not redrawn from the run above. The lower half shows two carrier periods at the tone's peak, where vop and von sit on either side of the triangle's centre and each bends at both outputs' edges.

Rows of our own, from the design review, the block budgets and the pre-driver's budget, in the same run:

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| sequence_current: VBAT up, VDDA off (ss, ff) | ≤ 1 mA | | 1.8e-7 mA (ff) | met |
| clock_loss_current: 15 to 20 µs after the clock stops (ss, ff) | ≤ 1 mA | | 0.149 mA (ff) | met |
| clock_watchdog: clock stop to clk_ok low (ss, ff) | ≤ 10 µs | | 2.57 µs (ss) | met |
| mute_common_mode: lowest OTA input CM in mute | ≥ 0.90 V | 1.043 V | | met |
| mute_common_mode_low_input: the same at ss, 0.8 V input CM | ≥ 0.90 V | | 0.922 V | met |
| idle_switching: bad periods at idle | 0 | 0 | | met |
| triangle_amplitude, -20 and 85 °C | 0.54 to 0.96 V | 0.726, 0.685 V | 0.542 V (ss, 85 °C) and 0.959 V (ff, -20 °C) | met |
| triangle_slope_match: up against down | ≤ 2 % | 0.04, 0.10 % | 0.11 % (ff, 85 °C) | met |
| triangle_slope_range: slope over 0.4 to 1.4 V | ≤ 2 % | 1.11, 1.50 % | 1.50 % (tt, 85 °C) | met |
| dead_time_rise, dead_time_fall at 3.6 V | 1.5 to 4 ns | 2.14, 2.19 ns | 1.89, 2.00 ns (ff) | met |
| bridge_overlap at 3.6 V | 0 ns | 0 | 0 | met |
| dead_time_rise_battery, dead_time_fall_battery at 2.7 and 5.0 V | 1.5 to 4 ns | | 1.92, 1.89 ns (ff, 2.7 V) | met |
| bridge_overlap_battery at 2.7 and 5.0 V | 0 ns | 0 | 0 | met |
| cmp_delay: 0.28 V/µs, 0.35 to 1.45 V CM, VDDA 1.71 V | ≤ 15 ns | 10.7 ns | 13.1 ns (ss) | met |
| cmp_offset_035, _090, _145: offset sigma at 0.35, 0.9 and 1.45 V CM, 30 samples | ≤ 3 mV | 6.09, 4.02, 4.72 mV | | missed, pending |
| centre_offset: integrators' common mode less the triangle's mean, sigma of 30 samples | ≤ 3.6 mV | 1.81 mV (`signoff sim` of centre at 30cddf3, extracted OTA) | | met |
| ota_cm_range: gain over 0.90 to 1.60 V input CM, VDDA 1.71 V | ≤ 1 dB | | 0.33 dB (ss, 85 °C) | met |
| clip_recovery: 4 kHz at twice full scale, 2.7 V (ss) | ≤ 10 µs | 12.5 µs by hand | 22.5 µs (ss) | missed, pending |
| mute_returns_efficiency, _power, _ripple, _clipping | 0 | 1, 0, 0 (clipping at ss only) | 1 (efficiency, tt; ripple, ss, -20 °C) | missed, pending for efficiency and ripple |

The THD figures above are single 4 kHz periods of transistor-level runs, whose per-edge timing is limited by the simulator's step. They are not the specification's -70 dB row, which is judged at 1 kHz on the model.

The comparator's offset sigma misses the architecture's 3 mV budget at each of the three rows of our own that hold it (cmp_offset_035, cmp_offset_090 and cmp_offset_145, 30 mismatch samples at tt), and they stand in signoff/pending. A folded cascode with one mirror in the signal path reached 2.05 mV but bent the triangle's ramp by 3.3 % at ss, 85 °C, so it was taken back (doc/failures.md, cmp).

That run's start-up row had no figure at ff because, after hand-over, the output's per-period mean alternated between adjacent carrier periods by up to 42 mV at 5.0 V (the idle bench at ff read the same). The alternation came from the simulator, not from a coupling in the circuit. At ngspice's trtol of 7 a single step of 5 to 10 ns could hold a comparator edge and the bridge edge after it, so that side lost its 5.4 ns of pre-driver delay, and near zero input the loop hunted across the dead zone this made (doc/failures.md, The start-up wobble at ff). The idle and start-up decks now set trtol = 2. `signoff sim` at 2766a05 (schematic except the extracted OTA) reads a settle_us of 46.0 µs at tt, ss and ff, and the row of our own idle_alternation (at most 10 mV between the means of adjacent carrier periods over the idle record, at each corner's own battery) reads 2.20, 1.20 and 3.74 mV at tt, ss and ff, against 39.7 mV at ff with trtol = 7. The idle power at tt reads 0.728 mW in place of 0.75 mW. Each run of the two decks costs about 60 % more (about 400 CPU s in place of 259 s for an idle run), and the new row adds idle runs at tt, ss and ff to CI.

doc/crossings.md gives the block benches at the crossings of the specification's ranges that the locked corners do not visit (`make crossings`, outside CI).

## Operation

While en is low trigen holds tri at VREF, inside the watchdog's window, and holds the window detector's low side near its operating point, so clk_ok reads high and stays high as the bias starts. When en rises, bias and trigen start and the triangle runs centred in its window. The OTA's common-mode feedback holds the integrators' outputs on tri_cm, the triangle's own mean, so a triangle that mismatch has moved off VREF leaves the bridges' duty at 50 %. ctrl then synchronises the start and mutes for 12 carrier periods (30 µs, 3.3 time constants of the OTA input common mode). In mute both bridges switch in phase at 50 % duty, timed as the comparators would be at zero input, so the receiver sees no carrier current and the OTA inputs settle at their operating point of (VBAT/2 + 2 · 0.9 V)/3. During mute, hold puts 500 kΩ across each integrator, so an OTA offset or a DC input cannot wind it up. Past full scale, a clamp from each integrator output into its summing node stops the integrator from winding up to the rail. After the 12 periods ctrl hands pwm to the comparators at a triangle vertex, once both comparators agreed with the mute pattern at the vertex before, and releases hold at the same edge. The agreement goes through a flop of its own, since with a signal present a comparator edge can fall on the sampling edge. From then on a clock gate stops every flop of ctrl but the divider. With a large signal present at enable the comparators agree only near the signal's zero crossings, so hand-over can wait up to half a signal period.

en low drops run at once, and so does clk_ok low, which trigen asserts 2 to 5 µs after the clock stops. With run low, or with VDDA below the VDDA-good threshold (1.09 to 1.52 V over the crossings in doc/crossings.md, moving with VBAT and without hysteresis), each pre-driver holds its low side on, so both outputs sit at pgnd with no current in the receiver.

## Blocks

| File | Block |
|---|---|
| spice/bias.spice | VREF across Rref by an amplifier, mirrored to trigen, ota and both cmp |
| spice/trigen.spice | ±I into Ctri switched by tri_clk from low-voltage cascode sources, level servo, clock watchdog (clk_ok), precharge to VREF, follower that copies the triangle's filtered mean to the OTA's common-mode reference (tri_cm) |
| spice/ota.spice | fully differential two-stage OTA, NMOS folded cascode, class-AB output, CMFB with an integrating trim path; drawn by scripts/ota_layout.tcl |
| spice/loopnet.spice | Rin, Rfb, capacitive T, Ccm, the hold path used during mute, integrator clamps |
| spice/cmp.spice | continuous-time PWM comparator, used twice |
| rtl/ctrl.sv | divide-by-two, enable synchroniser, mute pattern, hand-over, hold |
| spice/predrv.spice | level shifter to VBAT, adaptive break-before-make timed by VDDA-referenced currents, VDDA-good sensor |
| spice/hbridge.spice | g5v0d10v5 half-bridge, 6 PMOS and 4 NMOS units |
| spice/torrent_bridge.spice | the channel with its estimated wire loads |

## Sign-off

The project needs `signoff`, the sign-off tool of this machine, to judge its figures. It runs every bench at the locked corners (tt at 3.6 V and 27 °C, ss at 2.7 V, 1.71 V and -20 °C, ff at 5.0 V, 1.89 V and 85 °C, each moved by the row's own conditions) and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Set-up

On a fresh machine of this kind, from a clone:

```
CI=true bash .ci/run     # the main job: install, build, test, sign off
make test                # the measurement tests alone
```

While working, one bench at one corner runs with `make bench BENCH=efficiency CORNER=ss VBAT=2.7 TEMP=-20`, which prints the bench's figures and their source.

`make crossings` runs each block's shortest bench, outside CI, at the crossings of the specification's ranges that the locked corners do not visit, and writes doc/crossings.md.

`make core` draws the integrator OTA in Magic and signs it off in its own configuration, signoff/ota.toml, in about 10 s (doc/ota_layout.md).

## Simulation set-up and rate

The benches run on the ngspice of Debian's package (44.2), with Gear integration, the bypass of unchanged devices, ngspice's default tolerances otherwise, and a 50 ns step ceiling in the channel decks. The idle and start-up decks tighten the truncation check to trtol = 2, since at the default of 7 one step could hold a comparator edge together with the bridge edge after it. ota_loop, ota_cm and trigen_loop turn bypass off, since with it the OTA's operating point can settle in a wrong state and the triangle's per-period mean wanders by up to 0.9 mV. `make sim` checks that this ngspice is built without the Newton predictor and links it into build/sim, and CI, `make bench`, `make core` and `make crossings` put that folder first on PATH. The ngspice that this machine puts on PATH (ngspice 45) is built with the predictor, and with it, or with the trapezoidal rule, ctrl's flops and the watchdog's clk_ok fell into their other state after hand-over, a state that the circuit cannot reach (design review R9, doc/failures.md, The simulator build). On the set-up now used such a state is rare but not gone. The clean-clone CI run returned to mute twice in 14 tone and clipping runs, and in its ripple run at tt, -20 °C ctrl's divider flop missed one toggle, which left 3 bad carrier periods. Runs of one deck repeat their returns to the nanosecond, and those taken apart with saved nodes were a latch of ctrl flipping in the step where a comparator output starts to switch (doc/failures.md). It stands in signoff/pending (handover_flip), with the switching row and the rows mute_returns_efficiency, mute_returns_power, mute_returns_ripple and mute_returns_clipping, which hold every run to none.

Each tone record is the mute (16 carrier periods, hand-over 45 µs after t = 0), 10 µs of settling after hand-over (the start-up bench settles 2.5 µs after it) and one 4 kHz period, with the tone starting as the mute ends, so the tone benches run 325 µs. Offset and idle take 20 carrier periods after the same settling, 118 µs in all, and the start-up bench powers the channel up from zero (VBAT from 2 to 8 µs, VDDA from 10 to 16 µs, en at 24 µs) and runs 115 µs.

The clean-clone run of `.ci/run` at commit f9abd95 took 2,450 s (40 minutes 50 seconds) on 8 cores, within the 45-minute budget and above the specification's aim of 30 minutes; the spec check of `signoff run` took 2,309 s and its fault runs 103 s. The clean-clone run at d86179b, which changed only pending and documents, gave the same figures item for item and took 2,603 s (43 minutes 23 seconds), so the margin to the budget is a few minutes. Bypass took a quarter off each tone run, against 3,563 s (59 minutes) at 4c24662 without it. The clipping run still starts only once every run of the locked rows has started, 31 minutes in, and was the last run to end. Its runs, in seconds of one core each (every run is one ngspice process on one thread, eight side by side, timed from the file times of its run folder):

| Bench | Runs | Seconds, all runs | Longest run |
|---|---|---|---|
| ripple | 6 | 6,492 | 1,430 (ff_temp_-20_vbat_5.0) |
| offset | 10 | 2,730 | 305 (tt_sample_3) |
| efficiency | 3 | 2,325 | 809 (tt_vbat_3.6) |
| power | 3 | 2,274 | 803 (ss_vbat_2.7) |
| startup | 4 | 827 | 223 (tt) |
| clipping | 1 | 464 | 464 (ss_vbat_2.7) |
| cmp_offset | 30 | 416 | 15 (tt_sample_14) |
| clkstop | 2 | 319 | 172 (ff) |
| trigen_loop | 3 | 314 | 106 (tt) |
| bridge | 9 | 289 | 33 (tt_vbat_2.7) |
| idle | 1 | 259 | 259 (tt_vbat_3.6) |
| trigen | 6 | 112 | 19 (ff_temp_85) |
| cmp_delay | 3 | 76 | 26 (ff_vdd_1.71) |
| sequence | 2 | 38 | 21 (ss_vbat_5.0) |
| ota_cm | 6 | 23 | 4 (ff_temp_-20_vdd_1.71) |
| ota_loop | 3 | 2 | 1 (ss) |
| all | 92 | 16,960 | |
