# Channel model

The model is the channel in real-number SystemVerilog, run in Verilator, with rtl/ctrl.sv itself and
the kit's own Verilog model of the clock gate (sky130_fd_sc_hd__dlclkp_1) in the loop. It takes the
block parameters that the extraction writes as JSON, and `torrentmeas.model` turns them into the
model's input file, runs `build/model/Vmodel_top` and measures its output.

## Blocks

| File | Block |
|---|---|
| loop_network.svh | inputs through 1 kΩ and Rin, capacitive T, Ccm, Rfb from both outputs, hold resistors, the single-pole OTA, the bridge levels and the receiver (32 Ω, 100 µH), as one linear system |
| triangle.svh | the extracted table, restarted by each rising edge of tri_clk, and the watchdog (clk_ok while tri lies within 0.3 to 1.5 V) |
| comparator.svh | trip point, delay against slope and direction, one instance per side |
| bridge.svh | output edges at the pwm edge plus the equivalent-step delay at the load current of that instant |
| channel.sv | ctrl and the event loop |
| model_top.sv | clock from t = 0, en and an optional 20 µs clock stop, for the runner |

## Integration

Between bridge edges the network is linear and time-invariant, and the tone and the battery ripple
are states of the same system (two-state oscillators), so we step it with exp(A h) and take the
125 ns means from the exact integral of the state. Both are tabled per mode (bridge states and hold)
for the step and its binary fractions down to step/4096, and a split step is built from those
fractions plus a short Taylor series for the rest. A step is split at every bridge edge and every
change of run or hold. A comparator crossing is first guessed from a cubic through both ends of the
step and then refined by Newton steps on the exact state. Event times are kept in whole femtoseconds.

The default step is 25 ns. It must divide 25 ns so that clock edges, triangle table points and
output windows fall on the grid, and en must change on the grid too. Because the integration is
exact the step sets only the cost: the ideal channel (`ideal_params`) reads the same THD at 25, 12.5,
5 and 2.5 ns to within 0.06 dB.

| Case | Conditions | Figures |
|---|---|---|
| thd | 1 kHz at 16 mW in 32 Ω (amplitude from the resistors and the receiver's impedance), tone from 40 µs, one period from 200 µs after it | thd_db, pload_mw |
| psrr | inputs at 0.9 V, 0.1 V at 217 Hz on VBAT from 40 µs, one period after one period of settling | psrr_db |
| tone | any tone, for the agreement with the transistor channel | amp_diff_v, thd_db, pload_mw |

```
make model
build/venv/bin/python -m torrentmeas.model --params tests/cases/model/typical.json --case thd
build/venv/bin/python -m torrentmeas.model --params params.json --case floor
```

## Logic bench

`make logic-bench` runs verif/logic_bench.sv around the channel model with the typical parameters
and a full-scale 4 kHz tone present from 10 µs, so the first hand-over waits for the comparators. It
prints one line per failed check and `failures = N`. tests/faults/handover_no_agree.patch is the
planted fault for it, and the bench must report at least one failure on a patched copy of ctrl.
