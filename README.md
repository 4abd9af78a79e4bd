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

Every figure below comes from the clean-clone run of `.ci/run` at commit b4b2ebc, that is one `signoff run signoff/torrent_bridge.toml` (SIGNOFF OPEN, with only the rows of signoff/pending open), except where a row names another run. The integrator OTA is its extracted layout (capacitance only, `make core`), and every other block is its schematic with estimated wire loads, ctrl as its synthesised standard cells extracted from the kit's layout. signoff's own table says "met on the schematic" for every row of this configuration, because the configuration is of kind models; the netlist that each run simulated is the source, and `build/signoff/torrent_bridge/netlists/ota.spice` begins with the line that says the project extracted it (Magic's extraction of the layout with its parallel fingers merged, doc/ota_layout.md). "tt" is the typical corner at the row's conditions, and "worst" is the worst over tt, ss and ff.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| gain_tt: gain at 4 kHz, 3.6 V | 5.5 to 6.5 dB | 6.05 dB | (tt only) | met |
| pout: output power, 2.7 V, full scale | ≥ 16 mW | 35.2 mW | 35.0 mW (ff) | met |
| pout_thd: THD at that power | ≤ 1 % | 0.064 % | 0.084 % (ff) | met |
| efficiency: 16 mW at 3.6 V | ≥ 75 % | 88.4 % | 87.0 % (ff) | met |
| ripple: slope ratio, 5.0 V, full scale, -20 and 85 °C, extracted OTA | ≤ 0.7 | 0.423, 0.411 | 0.441 (ff, -20 °C) | met |
| switching: bad carrier periods, 5.0 V, -20 and 85 °C | 0 | 0, 0 | 0 | met |
| offset: 10 mismatch samples | ≤ 20 mV | | 6.73 mV (sample 1) | met |
| idle: 3.6 V, input shorted | ≤ 2.0 mW | 0.738 mW | (tt only) | met |
| startup: power-up, then en to settled output | ≤ 200 µs | 23.5 µs | 23.5 µs | met |
| ota_pm: OTA loop in its network, extracted | ≥ 60° | 69.9° | 67.7° (ff) | met |
| ota_cm_pm: CMFB loop, extracted | ≥ 45° | 68.9° | 66.1° (ff) | met |
| trigen_pm: V-to-I loop and level servo | ≥ 45° | 60.8° | 60.7° (ss) | met |
| thd: 1 kHz, 16 mW, 3.6 V, 10 samples a corner (model) | ≤ -70 dB | -72.81 dB | -71.06 dB (ss, sample 2) | met |
| thd_stretch | ≤ -80 dB | -72.81 dB | -71.06 dB (ss) | stretch, not met |
| psrr: 100 mV at 217 Hz on 3.6 V, 10 samples a corner (model) | ≥ 65 dB | 70.73 dB | 70.70 dB (ss, sample 1) | met |
| psrr_stretch | ≥ 70 dB | 70.73 dB | 70.70 dB | stretch, met |
| agreement: model against transistors, differential output amplitude at 4 kHz | ≤ 3 % | 0.61 % | 1.20 % (ff) | met |
| logic_bench, logic_reset: failed checks, unknown outputs after reset | 0 | 0, 0 | (tt only) | met |
| logic_setup, logic_hold: slow and fast views, 5 % derate | ≥ 0 ns | 1.400, 0.151 ns | (tt only) | met |
| logic_route: routing and antenna violations | 0 | 0 | (tt only) | met |

Each tone record begins 25 µs after the tone starts from zero (design review R19), so the THD of these single 4 kHz periods (0.06 to 0.08 %) no longer carries the loop's settling, against 0.17 to 0.40 % at f9abd95. They are still not the specification's -70 dB row, which is judged at 1 kHz on the model.

The model, agreement and logic rows run in the same CI run: the model bench with its 10 samples at tt, ss and ff and once at tt for psrr_nominal (31 runs), the agreement bench at each corner, and the logic benches once. Their figures are as the commands printed them (model, schematic and extracted OTA, RTL and routed logic).

The level servo's phase margin comes from the overshoot of the per-period mean of tri after a 1 pC step, recorded 440 µs after it and refused unless the mean has settled (review R11). In the same run the planted fault with a servo filter capacitor 16 times too large fails trigen_pm, and the pre-driver fault fails bridge_overlap.

![receiver current over one 4 kHz period, and the integrator outputs against the triangle](doc/channel_tt.png)

The plot is drawn by `scripts/plot_channel.py` from the raw file of the efficiency bench's tt run in the clean-clone run at b4b2ebc (extracted OTA, schematics elsewhere). The lower half shows two carrier periods at the tone's peak, where vop and von sit on either side of the triangle's centre and each bends at both outputs' edges.

Rows of our own, from the design review, the block budgets and the pre-driver's budget, in the same run:

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| sequence_current: VBAT up, VDDA off (ss, ff) | ≤ 1 mA | | 2.0e-7 mA (ff, clean-clone run at d0ea6fa) | met |
| clock_loss_current: 15 to 20 µs after the clock stops (ss, ff) | ≤ 1 mA | | 0.149 mA (ff) | met |
| clock_watchdog: clock stop to clk_ok low (ss, ff) | ≤ 10 µs | | 2.58 µs (ss) | met |
| mute_common_mode: lowest OTA input CM in mute | ≥ 0.90 V | 1.049 V | | met |
| mute_common_mode_low_input: the same at ss, 0.8 V input CM | ≥ 0.90 V | | 0.928 V | met |
| idle_switching: bad periods at idle | 0 | 0 | | met |
| idle_alternation_tt, idle_alternation: largest change of the per-period mean between adjacent carrier periods at idle, each corner's battery (ss and ff in the start-up runs) | ≤ 10 mV | 2.42 mV | 6.58 mV (ff), 2.15 mV (ss) | met |
| triangle_amplitude, -20 and 85 °C | 0.54 to 0.96 V | 0.725, 0.687 V | 0.541 V (ss, 85 °C) and 0.958 V (ff, -20 °C) | met |
| triangle_slope_match: up against down | ≤ 2 % | 0.11, 0.01 % | 0.17 % (ss, 85 °C) | met |
| triangle_slope_range: slope over 0.4 to 1.4 V | ≤ 2 % | 1.04, 1.38 % | 1.38 % (tt, 85 °C) | met |
| dead_time_rise, dead_time_fall at 3.6 V | 1.5 to 4 ns | 2.13, 2.20 ns | 1.89, 2.01 ns (ff) | met |
| bridge_overlap at 3.6 V | 0 ns | 0 | 0 | met |
| dead_time_rise_battery, dead_time_fall_battery at 2.7 and 5.0 V | 1.5 to 4 ns | | 1.92, 1.86 ns (ff, 2.7 V) | met |
| bridge_overlap_battery at 2.7 and 5.0 V | 0 ns | 0 | 0 | met |
| cmp_delay: 0.28 V/µs, 0.35 to 1.45 V CM, VDDA 1.71 V | ≤ 15 ns | 10.7 ns | 13.1 ns (ss) | met |
| cmp_offset_035, _090, _145: offset sigma at 0.35, 0.9 and 1.45 V CM, 30 samples | ≤ 3 mV | 6.09, 4.02, 4.72 mV | | missed, pending |
| centre_offset: integrators' common mode less the triangle's mean, sigma of 30 samples | ≤ 3.6 mV | 1.95 mV | | met |
| ota_cm_range: gain over 0.90 to 1.60 V input CM, VDDA 1.71 V | ≤ 1 dB | | 0.33 dB (ss, 85 °C) | met |
| clip_recovery: 4 kHz at twice full scale, 2.7 V (ss) | ≤ 10 µs | | 22.5 µs (ss) | missed, pending |
| mute_returns_efficiency, _power, _ripple, _clipping | 0 | 0 | 0 | met |
| psrr_nominal: PSRR of the network as drawn, no mismatch (model) | ≥ 65 dB | 207.0 dB | (tt only) | met |

The comparator's offset sigma misses the architecture's 3 mV budget at each of the three rows of our own that hold it, and they stand in signoff/pending. A folded cascode with one mirror in the signal path reached 2.05 mV but bent the triangle's ramp by 3.3 % at ss, 85 °C, so it was taken back (doc/failures.md, cmp).

The start-up row had no figure at ff at f9abd95 because the output's per-period mean alternated between adjacent carrier periods. The alternation came from the simulator, not from a coupling in the circuit: at ngspice's trtol of 7 a single step of 5 to 10 ns could hold a comparator edge and the bridge edge after it, so that side lost its 5.4 ns of pre-driver delay (doc/failures.md, The start-up wobble at ff). The idle and start-up decks now set trtol = 2. The tone decks keep trtol = 7 for CI's time, so their edges can carry up to one step of timing error; their figures lie far inside their rows.

The triangle's mean still sits off VREF by its mismatch (about 50 mV sigma), but the OTA's common mode now follows it through trigen's follower (tri_cm), and the OTA's CMFB has an integrating trim path, so the bridges' common-mode duty follows only the 1.95 mV of centre_offset. `make centre-samples` ran the power bench at ss on the two samples whose triangle mean lay furthest from VREF, 35.3 mW at 0.41 and 0.40 % THD (doc/crossings.md). doc/crossings.md also gives the block benches at the crossings of the specification's ranges that the locked corners do not visit (`make crossings`, outside CI).

## Model and logic

The real-number model (model/, `make model`, doc in model/README.md) is the channel in SystemVerilog run by Verilator, with rtl/ctrl.sv itself and the kit's Verilog of its clock gate in the loop. The loop network, the single-pole OTA, the bridge levels and the receiver form one linear system that is stepped exactly between bridge edges, and comparator crossings are found between steps. With ideal parameters it reads -100.5 dB of THD at 1 kHz and 16 mW, the same at every step from 25 to 2.5 ns, and its own numerical error lies at -126 dB; the -100.5 dB is the natural-sampling distortion of this loop's ripple.

The `model` bench is one command (torrentmeas/model_bench.py) that simulates the blocks at the corner and mismatch sample that signoff gives it, through five decks in benches/params (about 13 CPU s of ngspice), writes params.json and then runs the model's THD and PSRR cases. Its parameters, by signoff sim at the nominal point of each corner at 3.6 V:

| Parameter | Block deck | tt | ss | ff |
|---|---|---|---|---|
| OTA gain, single-pole unity-gain frequency | ota in its network | 29,986, 20.7 MHz | 37,195, 18.4 MHz | 17,815, 22.5 MHz |
| Triangle peak to peak | bias and trigen, one settled period of 50 points | 0.706 V | 0.567 V | 0.886 V |
| Comparator delay at 0.5, 1 and 1.5 times the triangle's slope, rising | cmp, two instances | 6.25, 5.24, 4.78 ns | 7.74, 6.57, 6.06 ns | 4.52, 4.06, 3.97 ns |
| Ron of the PMOS and NMOS | predrv and hbridge | 1.52, 0.84 Ω | 1.38, 0.75 Ω | 1.67, 0.97 Ω |
| Edge delay, rising, at -60, 0 and 60 mA | predrv and hbridge, 15 load currents | 2.23, 5.53, 6.06 ns | 2.04, 5.69, 6.28 ns | 2.52, 5.51, 6.09 ns |
| Rin, Rfb | loopnet | 249.8, 499.6 kΩ | 277.3, 554.6 kΩ | 220.9, 441.8 kΩ |
| C1, C2, Rz, Ccm | loopnet | 41.7 pF, 41.6 pF, 49.2 kΩ, 35.1 pF | 46.6 pF, 46.6 pF, 54.6 kΩ, 39.4 pF | 37.0 pF, 37.0 pF, 43.5 kΩ, 31.0 pF |

These come from `signoff sim` of the model bench at the nominal point of each corner with VBAT at 3.6 V (schematics, the OTA extracted with its fingers merged): tt from `make thd-long` at 717e71a, ss and ff at the same commit. Only the OTA's figures moved from those of the OTA extracted finger by finger (36,771 and 18.3 MHz at ss, 17,957 and 22.8 MHz at ff). The comparator's delays are timed from its own trip point at 0.9 V common mode, so they read shorter than the cmp_delay row, which takes the worst over 0.35 to 1.45 V from the zero crossing at VDDA 1.71 V.

Each bridge edge is placed at its pwm edge plus the delay of an ideal step with the same volt-seconds, taken from the table at the load current of that instant, so dead time and the current-dependent error of each edge (design review R1) are in the model. Each mismatch sample also gives the OTA's offset and its slope against input common mode, both comparators' trip points and delays (and so their skew), and every resistor of the network.

The agreement bench runs the same block decks, the whole transistor channel at the corner's battery with a 4 kHz tone at the 16 mW level, and the model on the same tone. Each output is averaged over whole carrier periods and a sine fitted over half a tone period, 25 µs after the tone starts (doc/failures.md, Model and agreement).

`make thd-long` runs the long records on the model at tt and writes doc/model-results.md: THD+N against level and frequency, PSRR against frequency, THD against the spread of the bridge's edge error, and the idle noise estimated from .noise (benches/noise.sp, 60.8 µV rms from 20 Hz to 20 kHz, an estimate). `make budget` prints THD, PSRR, offset, noise and loss split across the blocks, each share from a named model run or bench, against the specification's row. `make datasheet` writes doc/datasheet.md, which now holds the figures of the clean-clone run at b4b2ebc.

`make budget` at 717e71a, with the figures of the clean-clone run at 2926651 given to it as a values file, splits the model's -72.9 dB of THD at tt into -76.3 dB from the OTA's bandwidth, -82.6 dB from the bridge's edge error against current, -84.6 dB from the comparators and about -100 dB from each other group (power sum -74.9 dB). PSRR's worst sample (70.7 dB) is the feedback network's imbalance, with the OTA's offset against common mode at 81.4 dB. The output offset is 8.65 mV at three sigma from the OTA alone and 0.96 mV from the resistors, against 6.86 mV in the worst transistor sample, the idle noise estimate 60.8 µV rms (50.5 from the OTA, 33.8 from the resistors), and the loss at 16 mW 2.1 mW (idle 0.74, conduction 1.18, the rest 0.18) against the 5.33 mW that 75 % allows.

The logic has three checks, each a command bench with no corners. `logic_bench` runs verif/logic_bench.sv around the model in Verilator through enable, mute with a full-scale tone present, hand-over, run, en low, a clock stop and a restart, and prints its failed checks; it then runs verif/reset_tb.sv in Icarus, which starts ctrl with every input and state unknown and counts unknown outputs after reset. `logic_flow` takes ctrl through the stock OpenROAD flow for sky130hd (scripts/logic_flow) with the slow and fast Liberty views and a 5 % derate, and prints the worst setup and hold slack and the routing and antenna violations. ctrl's divider comes out of reset straight from en, without a synchroniser, so its first toggle may come one clock late; the mute and hand-over do not depend on it, and the SDC bounds en as an asynchronous input.

## Operation

While en is low trigen holds tri at VREF, inside the watchdog's window, and holds the window detector's low side near its operating point, so clk_ok reads high and stays high as the bias starts. When en rises, bias and trigen start and the triangle runs centred in its window. The OTA's common-mode feedback holds the integrators' outputs on tri_cm, the triangle's own mean, so a triangle that mismatch has moved off VREF leaves the bridges' duty at 50 %. ctrl then synchronises the start and mutes for 7.5 carrier periods (15 clocks, 18.75 µs; with the synchroniser and the agreement, hand-over comes about 22 µs after en, 2.4 time constants of the OTA input common mode, whose rest settles after hand-over under the same pattern). In mute both bridges switch in phase at 50 % duty, timed as the comparators would be at zero input, so the receiver sees no carrier current and the OTA inputs settle at their operating point of (VBAT/2 + 2 · 0.9 V)/3. During mute, hold puts 500 kΩ across each integrator, so an OTA offset or a DC input cannot wind it up. Past full scale, a clamp from each integrator output into its summing node stops the integrator from winding up to the rail. After the mute count ctrl hands pwm to the comparators at a triangle vertex, once both comparators agreed with the mute pattern at the vertex before, and releases hold at the same edge. The agreement goes through a flop of its own, since with a signal present a comparator edge can fall on the sampling edge. From then on a clock gate stops every flop of ctrl but the divider. With a large signal present at enable the comparators agree only near the signal's zero crossings, so hand-over can wait up to half a signal period.

en low drops run at once, and so does clk_ok low. trigen pulls clk_ok low once the triangle, left ramping by the stopped clock, runs from its last vertex out of the watchdog's window at about VREF ± 0.65 V, so the delay scales with the triangle's resistor and capacitor and depends on which way the held ramp runs. The clock_watchdog row asks for at most 10 µs after the clock stops and reads 2.58 µs at ss in the run above, and `make crossings` at 2566492 read it as short as 1.694 µs after the last edge of tri_clk, on a rising held ramp at ss_rc_low (doc/crossings.md, trigen bench, schematic). A gap of that length between clock edges, which is less than the 2.5 µs that one missing edge leaves, can therefore already drop clk_ok, which resets ctrl's synchroniser and takes the channel back through start-up and mute. With run low, or with VDDA below the VDDA-good threshold (1.09 to 1.52 V over the crossings in doc/crossings.md, moving with VBAT and without hysteresis), each pre-driver holds its low side on, so both outputs sit at pgnd with no current in the receiver.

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

`make model` builds the model, `make thd-long`, `make budget` and `make datasheet` run the records above (outside CI), and `make logic-bench`, `make reset-test` and `make logic-flow` run the logic's checks alone.

`make core` draws the integrator OTA in Magic and signs it off in its own configuration, signoff/ota.toml, in about 10 s (doc/ota_layout.md).

## Simulation set-up and rate

The benches run on the ngspice of Debian's package (44.2), with Gear integration, the bypass of unchanged devices, ngspice's default tolerances otherwise, and a 50 ns step ceiling in the channel decks. The idle and start-up decks tighten the truncation check to trtol = 2, since at the default of 7 one step could hold a comparator edge together with the bridge edge after it. ota_loop, ota_cm and trigen_loop turn bypass off, since with it the OTA's operating point can settle in a wrong state and the triangle's per-period mean wanders by up to 0.9 mV. `make sim` checks that this ngspice is built without the Newton predictor and writes build/sim/ngspice, a two-line script that runs it with jemalloc (Debian's libjemalloc2, which `.ci/run` installs) as its memory allocator, and CI, `make bench`, `make core` and `make crossings` put that folder first on PATH. jemalloc takes about a quarter off each channel run with eight side by side, and a run writes the same raw data to the bit as with glibc's allocator (doc/failures.md, The allocator, the records and the mute). The ngspice that this machine puts on PATH (ngspice 45) is built with the predictor, and with it, or with the trapezoidal rule, ctrl's flops and the watchdog's clk_ok fell into their other state after hand-over, a state that the circuit cannot reach (design review R9, doc/failures.md, The simulator build). On the set-up now used such a state was rare but not gone. Since ctrl stops every flop but the divider after hand-over and samples the comparators through a flop of its own, no tone or clipping run of the clean-clone runs at 32a0f21, 2926651, 94e071d and b4b2ebc returned to mute or missed a divider toggle, so switching and mute_returns_efficiency, _power, _ripple and _clipping are met. The set-up is not shown sound (handover_flip in signoff/pending): at nine fixed rising clock edges of a tone run ngspice lands on the start of the clock's 1 ns ramp without the step cut that follows a breakpoint and crosses up to 0.77 ns of the ramp in one step, and the divider's missed toggles at f9abd95 and, with the KLU solver, at 3d8c1df came at such edges (doc/failures.md, The solver, and the clock edges that ngspice steps across).

Each tone record is the mute (hand-over at about 24 µs, 27.5 µs at ss), the tone from zero at 25 µs and one 4 kHz period from 25 µs after it, so the efficiency, power and clipping benches run 301 µs. The ripple bench starts its tone at phase 112° at 25 µs, since its worst pieces lie within about 25° of the tone's zero crossings (the clean-clone runs at 2926651), so that its first zero crossing comes 22.2 µs into a record that runs from 25 µs after the tone starts to 30° of the tone past the second zero crossing: it runs 220 µs and holds both crossings with the tone's negative peak. Offset and idle take 20 carrier periods from 10 µs after hand-over (87 and 90 µs in all), and the start-up bench powers the channel up from zero (VBAT from 2 to 8 µs, VDDA from 10 to 16 µs, en at 24 µs) and runs 112 µs, which holds the same idle record after its hand-over, so that the idle_alternation rows at ss and ff take the start-up runs and the idle bench runs at tt alone.

The clean-clone run of `.ci/run` at commit d0ea6fa (empty HOME, `CI=true`, 8 cores) took 2,944 s (49 minutes 4 seconds) and 20,600 CPU s, and ended green: SIGNOFF PASS for signoff/ota.toml and SIGNOFF OPEN for signoff/torrent_bridge.toml with only the rows of signoff/pending open. Its spec check took 2,721 s and its fault runs 136 s. Its runs, in seconds of one core each (each run is one process on one thread, eight side by side, timed from the file times of its run folder), add up to 20,193 s:

| Bench | Runs | Seconds, all runs | Longest run |
|---|---|---|---|
| ripple | 6 | 4,335 | 997 (ff_temp_-20_vbat_5.0) |
| offset | 10 | 3,004 | 344 (tt_sample_9) |
| efficiency | 3 | 2,662 | 947 (ff_vbat_3.6) |
| power | 3 | 2,431 | 928 (ss_vbat_2.7) |
| startup | 4 | 2,364 | 652 (ss) |
| agreement | 3 | 1,936 | 691 (ff) |
| clipping | 1 | 661 | 661 (ss_vbat_2.7) |
| idle | 1 | 520 | 520 (tt_vbat_3.6) |
| model | 31 | 432 | 16 (ss_vbat_3.6_sample_7) |
| clkstop | 2 | 389 | 197 (ff) |
| centre | 30 | 349 | 16 (tt_sample_21) |
| trigen_loop | 3 | 235 | 84 (ss) |
| trigen | 6 | 209 | 40 (ff_temp_-20) |
| bridge | 9 | 204 | 25 (ff_vbat_3.6) |
| logic_flow | 1 | 124 | 124 (tt) |
| cmp_delay | 3 | 109 | 38 (ff_vdd_1.71) |
| cmp_offset | 30 | 93 | 4 (tt_sample_5) |
| sequence | 2 | 78 | 46 (ff_vbat_5.0) |
| logic_bench | 1 | 30 | 30 (tt) |
| ota_cm | 6 | 25 | 4 (ff_temp_85_vdd_1.71) |
| ota_loop | 3 | 3 | 1 (tt) |
| all | 158 | 20,193 | |

d0ea6fa changes only the README against b4b2ebc, so it ran the same circuits, benches and decks. Each figure it printed for the two Results tables reads as they give it to the digits shown, but for sequence_current, which had been left at its reading from the run at 32a0f21 (2.1e-7 mA) and now names d0ea6fa. The clean-clone run at b4b2ebc took 3,929 s and 29,065 CPU s (28,595 s in the same 158 runs, with the ripple runs at 7,228 s and the offset runs at 4,273 s), so the machine's load alone moved the whole run by a third between these two runs. Against the run at 94e071d (3,811 s and 27,607 CPU s, 26,841 s in the same 158 runs) the run at b4b2ebc had a shorter ripple deck (220 µs in place of 235 µs) and coarser step ceilings in the bridge bench (0.5 ns) and trigen_loop (20 ns), which halved the bridge bench and took its fault runs from 345 s to 172 s, yet it took longer: the offset runs, whose deck did not change, took 4,273 s against 3,474 s, so this machine ran about a fifth more slowly that hour. The machine's load moves these figures by a tenth or more (a second run of the same commit at 5498e88 took 4,253 s against 3,811 s). The run at 2926651, on a machine of the same kind, took 7,751 s and 56,931 CPU s; jemalloc as ngspice's allocator, a mute of 15 clocks and the ripple record that holds the tone's two zero crossings halved it at 94e071d (doc/failures.md, The allocator, the records and the mute).

The KLU solver took about a sixth off the whole run: the clean-clone run at 3d8c1df, with KLU in the channel decks and those decks started from zero, took 3,151 s (52.5 minutes) and 22,538 CPU s. It is not taken, since its efficiency run at tt missed a divider toggle at a clock edge where ngspice crosses the clock's ramp in one step, a state that the circuit cannot reach (doc/failures.md, The solver, and the clock edges that ngspice steps across).

The run is still over the specification's aim of 30 minutes and the 45 minutes on 8 cores, and over the 12,000 CPU seconds that a two-core machine allows in CI's 120 minutes, and it stands in signoff/pending (ci_cpu). Each ngspice process holds 535 MB, since the kit's models give every transistor a model of its own, and a run's time follows its transistor count (doc/failures.md, Where a channel run's time goes).
