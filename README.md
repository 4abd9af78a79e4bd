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

Every figure below comes from one clean-clone run of `.ci/run` at commit {{COMMIT}}, that is one `signoff run signoff/torrent_bridge.toml`. The integrator OTA is its extracted layout (capacitance only, `make core`), and every other block is its schematic with estimated wire loads, ctrl as its synthesised standard cells extracted from the kit's layout. The benches ran on the simulator set-up below (Debian's ngspice, Gear, 50 ns step ceiling). "tt" is the typical corner at the row's conditions, and "worst" is the worst over tt, ss and ff. The rows that are judged on the model wait for it.

{{RESULTS}}

The level servo's phase margin comes from the overshoot of the per-period mean of tri after a 1 pC step, recorded 440 µs after it and refused unless the mean has settled (review R11). The planted fault with a servo filter capacitor 16 times too large reads 40 to 43° and fails trigen_pm.

![receiver current over one 4 kHz period, and the integrator outputs against the triangle](doc/channel_tt.png)

The plot is drawn by `scripts/plot_channel.py` from the raw file of the efficiency bench's tt run in an earlier `signoff run` at commit 11da691 (schematic, trtol = 1, a 420 µs record with the tone present from the start, and the mute of 32 carrier periods of that time); it was not redrawn from the run above. The lower half shows two carrier periods at the tone's peak, where vop and von sit on either side of the triangle's centre and each bends at both outputs' edges.

Rows of our own, from the design review, the block budgets and the pre-driver's budget, in the same run:

{{OWN}}

The THD figures above are single 4 kHz periods of transistor-level runs, whose per-edge timing is limited by the simulator's step. They are not the specification's -70 dB row, which is judged at 1 kHz on the model.

The comparator's offset sigma, 4.0 to 6.1 mV over its input range (30 mismatch samples run by hand at tt), misses the architecture's 3 mV budget and stands in signoff/pending (cmp_offset); no specification row judges it directly. doc/crossings.md gives the block benches at the crossings of the specification's ranges that the locked corners do not visit (`make crossings`, outside CI).

## Operation

While en is low trigen holds tri at VREF. When en rises, bias and trigen start and the triangle runs centred in its window, so clk_ok rises. ctrl then synchronises the start and mutes for 16 carrier periods (40 µs, four time constants of the OTA input common mode). In mute both bridges switch in phase at 50 % duty, timed as the comparators would be at zero input, so the receiver sees no carrier current and the OTA inputs settle at their operating point of (VBAT/2 + 2 · 0.9 V)/3. During mute, hold puts 500 kΩ across each integrator, so an OTA offset or a DC input cannot wind it up. Past full scale, a clamp from each integrator output into its summing node stops the integrator from winding up to the rail. After the 16 periods ctrl hands pwm to the comparators at a triangle vertex where both comparators agree with the mute pattern, and releases hold at the same edge. With a large signal present at enable the comparators agree only near the signal's zero crossings, so hand-over can wait up to half a signal period.

en low drops run at once, and so does clk_ok low, which trigen asserts within about 2 µs of a stopped clock. With run low, or with VDDA below about 1.3 V, each pre-driver holds its low side on, so both outputs sit at pgnd with no current in the receiver.

## Blocks

| File | Block |
|---|---|
| spice/bias.spice | VREF across Rref by an amplifier, mirrored to trigen, ota and both cmp |
| spice/trigen.spice | ±I into Ctri switched by tri_clk, level servo, clock watchdog (clk_ok), precharge to VREF |
| spice/ota.spice | fully differential two-stage OTA, NMOS folded cascode, class-AB output, CMFB; drawn by scripts/ota_layout.tcl |
| spice/loopnet.spice | Rin, Rfb, capacitive T, Ccm, the hold path used during mute, integrator clamps |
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

## Simulation set-up and rate

The benches run on the ngspice of Debian's package (44.2), with Gear integration, ngspice's default tolerances otherwise, and a 50 ns step ceiling in the channel decks. `make sim` checks that this ngspice is built without the Newton predictor and links it into build/sim, and CI, `make bench`, `make core` and `make crossings` put that folder first on PATH. The ngspice that this machine puts on PATH (ngspice 45) is built with the predictor, and with it, or with the trapezoidal rule, ctrl's flops and the watchdog's clk_ok fell into their other state after hand-over, a state that the circuit cannot reach (design review R9, doc/failures.md, The simulator build). On the set-up now used such a return is rare but not gone: {{RETURNS}}. It stands in signoff/pending (handover_flip), with the rows mute_returns_efficiency, mute_returns_power, mute_returns_ripple and mute_returns_clipping, which hold every run to none.

Each tone record is the mute (16 carrier periods, hand-over at about 48 µs after t = 0), 10 µs of settling after hand-over (the start-up bench settles 1 to 6 µs after it) and one 4 kHz period, with the tone starting as the mute ends, so the tone benches run 325 µs. Offset and idle take 20 carrier periods after the same settling, 118 µs in all, and the start-up bench powers the channel up from zero (VBAT from 2 to 8 µs, VDDA from 10 to 16 µs, en at 24 µs) and runs 115 µs.

{{CITIME}} Its runs, in seconds of one core each (every run is one ngspice process on one thread, eight side by side, timed from the file times of its run folder):

{{SECONDS}}
