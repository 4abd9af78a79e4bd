# torrent-bridge

torrent-bridge is a filterless class-D earpiece driver for SKY130. It drives a 32 Ω receiver in series with 100 µH straight from a Li-ion cell (VBAT, 2.7 to 5.0 V) at 16 mW or more, from -20 to 85 °C. The loop is closed and naturally sampled, with three-level (BD) modulation at 400 kHz. The analog core runs from the SoC's 1.8 V rail (VDDA), which also brings an 800 kHz clock and a 0.9 V reference (VREF).

Every block is a hand-written SPICE subcircuit on the kit's devices, and the sequencer is synthesisable SystemVerilog mapped onto sky130_fd_sc_hd and simulated as the kit's transistor netlists. Nothing in or between the blocks is an ideal source, switch, delay or amplifier.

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

RESULTS_TABLE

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

## Simulation rate

SIMULATION_RATE
