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

Every figure below comes from one clean-clone run of `.ci/run` at commit 3d66bb3, that is one `signoff run signoff/torrent_bridge.toml`, on the schematics (every block as transistors, ctrl as its synthesised standard cells extracted from the kit's layout, estimated wire loads), with ngspice's default tolerances and a 10 ns step ceiling. "tt" is the typical corner at the row's conditions, and "worst" is the worst over tt, ss and ff. No block is drawn yet, so no figure is from an extracted layout, and the rows that are judged on the model wait for it. Tone runs still return to mute for a while after hand-over, an artefact of the simulator (see Simulation rate); the count of each run is given where it bears on a figure.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| gain_tt: gain at 4 kHz, 3.6 V | 5.5 to 6.5 dB | 6.05 dB (4 returns to mute) | (tt only) | met |
| pout: output power, 2.7 V, full scale | ≥ 16 mW | 35.2 mW | 35.0 mW (ff) | met |
| pout_thd: THD at that power | ≤ 1 % | 0.075 % | 0.079 % (ss) | met, with no return in any power run |
| efficiency: 16 mW at 3.6 V | ≥ 75 % | 88.5 % | 87.0 % (ff) | met |
| ripple: slope ratio, 5.0 V, full scale, -20 and 85 °C | ≤ 0.7 | 0.417, 0.411 | 0.436 (ff, -20 °C, 3 returns) | met on the schematic only; the row names the extracted OTA, which is not drawn yet |
| switching: bad carrier periods, 5.0 V, -20 and 85 °C | 0 | 0, 4 | 4 (tt, 85 °C and ff, -20 °C) | missed, pending: 3 at ff, 85 °C, 1 at ss, -20 °C; every run with a bad period also returned to mute |
| offset: 10 mismatch samples | ≤ 20 mV | | 6.41 mV | met |
| idle: 3.6 V, input shorted | ≤ 2.0 mW | 0.74 mW | (tt only) | met |
| startup: enable to settled output | ≤ 200 µs | 50.5 µs | 50.5 µs (tt) | met |
| ota_pm: OTA loop in its network | ≥ 60° | 75.8° | 73.2° (ff) | met |
| ota_cm_pm: CMFB loop | ≥ 45° | 81.1° | 79.1° (ff) | met |
| trigen_pm: V-to-I loop and level servo | ≥ 45° | 73.8° | 73.8° | met (the servo's figure is a lower bound, see below) |
| agreement, thd, psrr | model rows | | | pending: model not built |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | logic rows | | | pending: logic bench and flow not built |

The level servo's phase margin comes from the overshoot of the per-period mean of tri after a 1 pC step. Its overshoot is below the 0.1 % that the bench can resolve, so the bench reads 0.1 % and the 73.8° is a lower bound. The V-to-I loop reads 77.4° at tt (75.1° at ff, 80.6° at ss).

![receiver current over one 4 kHz period, and the integrator outputs against the triangle](doc/channel_tt.png)

The plot is drawn by `scripts/plot_channel.py` from the raw file of the efficiency bench's tt run in an earlier `signoff run` at commit 11da691 (schematic, trtol = 1, a 420 µs record with the tone present from the start, and the mute of 32 carrier periods of that time); it was not redrawn from the run above. The lower half shows two carrier periods at the tone's peak, where vop and von sit on either side of the triangle's centre and each bends at both outputs' edges.

Rows of our own, from the design review and the pre-driver's budget:

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| sequence_current: VBAT up, VDDA off (ss, ff) | ≤ 1 mA | | 6.7e-12 mA (ss) | met |
| clock_loss_current: 15 to 20 µs after the clock stops (ss, ff) | ≤ 1 mA | | 0.151 mA (ff) | met; hold fell 26 µs before the stop |
| clock_watchdog: clock stop to clk_ok low (ss, ff) | ≤ 10 µs | | 0.97 µs (ss) | met |
| mute_common_mode: lowest OTA input CM in mute | ≥ 0.90 V | 0.963 V | | met |
| mute_common_mode_low_input: the same at ss, 0.8 V input CM | ≥ 0.90 V | | 0.918 V | met |
| idle_switching: bad periods at idle | 0 | 0 | | met |
| dead_time_rise, dead_time_fall at 3.6 V | 1.5 to 4 ns | 2.39, 2.20 ns | 2.36, 2.20 ns | met |
| bridge_overlap at 3.6 V | 0 ns | 0 | 0 | met |
| mute_returns_efficiency, mute_returns_power, mute_returns_ripple: returns to mute after hand-over | 0 | 4, 0, and 0 and 5 | 5 (ss efficiency, tt ripple at 85 °C) | missed, pending for efficiency and ripple: 5 at ss and 2 at ff in the efficiency runs, none in any power run, 1 and 0 at ss and 3 and 2 at ff in the ripple runs (-20 and 85 °C) |

The THD figures above are single 4 kHz periods of transistor-level runs, whose per-edge timing is limited by the simulator's step. They are not the specification's -70 dB row, which is judged at 1 kHz on the model.

Block figures from the block benches (schematic). The bridge row comes from the same `signoff run` (2.38, 2.15 and 2.66 Ω again); the others were run by hand with `signoff sim` while designing, and are not in CI:

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| benches/trigen.sp | triangle amplitude (V pp) | 0.698 | 0.561 | 0.874 |
| benches/trigen.sp | up/down slope mismatch | 0.13 % | 0.01 % | 0.18 % |
| benches/cmp_delay.sp | worst delay at 0.28 V/µs over 0.4 to 1.4 V CM | 16.5 ns | 17.95 ns | 12.5 ns |
| benches/bridge.sp | Ron_p + Ron_n at 3.6 V | 2.38 Ω | 2.15 Ω | 2.66 Ω |
| benches/vdda_good.sp | VDDA-good threshold | 1.29 V | 1.24 V | 1.42 V |

The comparator's delay misses its 15 ns budget at tt and ss on the falling edge at 1.4 V common mode, where a systematic offset of 1 to 2.4 mV adds to it. No specification row judges it directly, and the model will carry it.

## Operation

When en rises, bias and trigen start and the triangle comes into its window, so clk_ok rises. ctrl then synchronises the start and mutes for 16 carrier periods (40 µs, four time constants of the OTA input common mode). In mute both bridges switch in phase at 50 % duty, timed as the comparators would be at zero input, so the receiver sees no carrier current and the OTA inputs settle at their operating point of (VBAT/2 + 2 · 0.9 V)/3. During mute, hold puts 500 kΩ across each integrator, so an OTA offset or a DC input cannot wind it up. After the 32 periods ctrl hands pwm to the comparators at a triangle vertex where both comparators agree with the mute pattern, and releases hold at the same edge. With a large signal present at enable the comparators agree only near the signal's zero crossings, so hand-over can wait up to half a signal period.

en low drops run at once, and so does clk_ok low, which trigen asserts within about 2 µs of a stopped clock. With run low, or with VDDA below about 1.3 V, each pre-driver holds its low side on, so both outputs sit at pgnd with no current in the receiver.

## Blocks

| File | Block |
|---|---|
| spice/bias.spice | VREF across Rref by an amplifier, mirrored to trigen, ota and both cmp |
| spice/trigen.spice | ±I into Ctri switched by tri_clk, level servo, clock watchdog (clk_ok) |
| spice/ota.spice | fully differential two-stage OTA, NMOS folded cascode, class-AB output, CMFB |
| spice/loopnet.spice | Rin, Rfb, capacitive T, Ccm, and the hold path used during mute |
| spice/cmp.spice | continuous-time PWM comparator, used twice |
| rtl/ctrl.sv | divide-by-two, enable synchroniser, mute pattern, hand-over, hold |
| spice/predrv.spice | level shifter to VBAT, adaptive break-before-make, VDDA-good sensor |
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

## Simulation rate

The channel benches run with ngspice's default integration and tolerances (trapezoidal rule, trtol = 7, chgtol = 1e-14, no bypass), and each deck's 10 ns print step caps the time step. The channel then costs about 710 Newton iterations for each microsecond of circuit time (three efficiency runs at tt, counted by ngspice's rusage outside CI), and 2.4 to 3.6 CPU seconds per microsecond with eight runs side by side on this 8-core machine in the CI run below: the ripple run at tt, -20 °C and 5.0 V took 803 s for its 335 µs, and at ff, -20 °C 1,211 s. The plan counted on 1.5, and the difference stands in signoff/pending (sim_rate). The set used before (Gear, bypass and chgtol = 1e-15) cost 2.5 times as many iterations, and CI took 106 minutes with it and the longer records of that time.

Each tone record is the mute (16 carrier periods, hand-over at about 48 µs after t = 0), 20 µs of settling after hand-over and one 4 kHz period, with the tone starting as the mute ends, so the tone benches run 335 µs. Offset and idle take 20 carrier periods after the same settling, 125 µs in all, and the start-up bench runs 110 µs.

The clean-clone run of `.ci/run` at commit 3d66bb3 took 2,116 s (35 minutes) on 8 cores, of which the spec check of `signoff run` took 2,048 s and its fault run 46 s. Two earlier clean-clone runs of the same circuit took 36 and 34 minutes; they read other returns, because Magic then wrote the extracted capacitors in a different order on each run (doc/failures.md), which scripts/netlist_spice.py now fixes. Its runs, in seconds of one core each (every run is one ngspice process on one thread, eight side by side, timed from the file times of its run folder):

| Bench | Runs | Seconds, all runs | Longest run |
|---|---|---|---|
| ripple | 6 | 5,773 | 1,211 (ff, -20 °C) |
| offset | 10 | 2,944 | 349 |
| efficiency | 3 | 2,513 | 880 (ff) |
| power | 3 | 2,458 | 826 (ss) |
| startup | 4 | 910 | 252 (ff) |
| clkstop | 2 | 370 | 186 (ss) |
| idle | 1 | 268 | 268 |
| sequence | 2 | 131 | 69 (ss) |
| bridge | 3 | 130 | 45 (ss) |
| trigen_loop | 3 | 62 | 21 (ff) |
| ota_loop | 3 | 1 | 0 |
| all | 40 | 15,561 | |

Some tone runs still return to mute after hand-over, which ctrl never commands while en and clk_ok stay high: ngspice solves the hand-over flop into its other state inside one time step. Each tone bench prints how often (mute_returns), and the rows mute_returns_efficiency, mute_returns_power and mute_returns_ripple hold every run to none. Of the 22 set-ups tried in doc/failures.md (Gear, charge floors down to 1e-17 C, trtol = 1, reltol = 1e-4, gmin, damped trapezoidal, step ceilings from 10 to 50 ns) none ran clean, and the cause is not settled; it stands in signoff/pending (handover_flip), with the rows.
