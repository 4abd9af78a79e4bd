# torrent-bridge datasheet

*Written by `make datasheet` (torrentmeas/datasheet.py); edit the generator, not this file.*

torrent-bridge is a filterless class-D earpiece driver for SKY130. It drives a 32 Ω receiver in series with 100 µH at 16 mW or more straight from a Li-ion cell, with a closed, naturally sampled loop and three-level (BD) modulation at 400 kHz. Its gain is 6.0 dB, so full scale (0.75 V peak differential in) gives 1.5 V peak differential out, 35 mW into 32 Ω at every battery voltage.

## Pins

| Pin | Direction | Domain | Use |
|---|---|---|---|
| inp, inn | input | VDDA | 0.9 ± 0.1 V common mode, 0.75 V peak differential at full scale, from a source of 1 kΩ |
| clk | input | VDDA | 800 kHz, 50 % duty, 1.8 V CMOS |
| en | input | VDDA | high runs the channel, low holds both outputs low |
| vref | input | VDDA | 0.9 V reference, at most 100 Ω source |
| outp, outn | output | VBAT | bridge outputs to the receiver, 32 Ω in series with 100 µH |
| vbat | supply |  | Li-ion cell, 2.7 to 5.0 V |
| vdda | supply |  | analog rail, 1.71 to 1.89 V |
| agnd, pgnd | ground |  | analog and power grounds, joined off the IP |

## Operating conditions

| Condition | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| Battery, VBAT | 2.7 | 3.6 | 5.0 | V |
| Analog rail, VDDA | 1.71 | 1.8 | 1.89 | V |
| Temperature | -20 | 27 | 85 | °C |
| Clock |  | 800 |  | kHz |
| Reference, VREF |  | 0.9 |  | V |
| Input common mode | 0.8 | 0.9 | 1.0 | V |
| Receiver |  | 32 Ω + 100 µH |  |  |

## Results

Every figure comes from the clean-clone run of .ci/run at b4b2ebc. The corners are tt (1.8 V, 27 °C), ss (1.71 V, -20 °C, high resistance and capacitance) and ff (1.89 V, 85 °C, low resistance and capacitance), each at its own battery (3.6, 2.7 and 5.0 V) unless the row names one. The integrator OTA is simulated from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads. Mismatch rows give the worst of their fixed-seed samples.

| Row | Limit | tt | ss | ff | Worst | Source | Status |
|---|---|---|---|---|---|---|---|
| gain_tt: Closed-loop gain at 4 kHz, 3.6 V, whole channel on transistors | 5.5 to 6.5 dB | 6.05 |  |  | 6.05 (tt vbat=3.6) | schematic, extracted OTA | met |
| switching: Carrier periods with a missing or extra output edge, 5.0 V, full-scale 4 kHz | ≤ 0 | 0 | 0 | 0 | 0 (tt temp=-20 vbat=5.0) | schematic, extracted OTA | met |
| pout: Output power into 32 ohm and 100 uH at 2.7 V, full-scale 4 kHz | ≥ 16 mW | 35.2 | 35.4 | 35 | 35 (ff vbat=2.7) | schematic, extracted OTA | met |
| pout_thd: THD at that output power, harmonics to 20 kHz | ≤ 1.0 % | 0.0635 | 0.0808 | 0.0839 | 0.0839 (ff vbat=2.7) | schematic, extracted OTA | met |
| efficiency: Fundamental load power over battery and VDDA power, 16 mW at 3.6 V | ≥ 75 % | 88.4 | 89.6 | 87 | 87 (ff vbat=3.6) | schematic, extracted OTA | met |
| ripple: Integrator ripple slope over triangle slope, 5.0 V, full-scale 4 kHz, extracted OTA | ≤ 0.7 | 0.423 | 0.418 | 0.441 | 0.441 (ff temp=-20 vbat=5.0) | schematic, extracted OTA | met |
| offset: Differential output DC offset, untrimmed, fixed-seed mismatch samples | ≤ 20 mV | 6.73 |  |  | 6.73 (tt sample 1) | schematic, extracted OTA | met |
| idle: Idle power from battery and VDDA at 3.6 V, input shorted | ≤ 2.0 mW | 0.738 |  |  | 0.738 (tt vbat=3.6) | schematic, extracted OTA | met |
| startup: Power-up to a settled, correctly switching output, input shorted | ≤ 200 us | 23.5 | 23.5 | 23.5 | 23.5 (ss) | schematic, extracted OTA | met |
| ota_pm: Integrator OTA differential loop phase margin, in its feedback network | ≥ 60 deg | 69.9 | 71.1 | 67.7 | 67.7 (ff) | schematic, extracted OTA | met |
| ota_cm_pm: Integrator OTA common-mode feedback loop phase margin | ≥ 45 deg | 68.9 | 71.3 | 66.1 | 66.1 (ff) | schematic, extracted OTA | met |
| trigen_pm: Least phase margin of the triangle path loops, reference V-to-I and level servo | ≥ 45 deg | 60.8 | 60.7 | 60.9 | 60.7 (ss) | schematic | met |
| agreement: Model against transistors, differential output amplitude at 4 kHz | ≤ 3 % | 0.61 | 0.328 | 1.2 | 1.2 (ff) | schematic, extracted OTA | met |
| thd: THD at 16 mW, 3.6 V, 1 kHz, harmonics to 20 kHz (model) | ≤ -70 dB | -72.8 | -71.1 | -74.8 | -71.1 (ss vbat=3.6 sample 2) | model | met |
| thd_stretch:  | ≤ -80 dB | -72.8 | -71.1 | -74.8 | -71.1 (ss vbat=3.6 sample 2) | model | stretch, not met |
| psrr: PSRR for 100 mV at 217 Hz on 3.6 V, input shorted (model) | ≥ 65 dB | 70.7 | 70.7 | 70.8 | 70.7 (ss vbat=3.6 sample 1) | model | met |
| psrr_stretch:  | ≥ 70 dB | 70.7 | 70.7 | 70.8 | 70.7 (ss vbat=3.6 sample 1) | model | stretch, met |
| logic_bench: Self-checking logic bench around the model, failed checks | ≤ 0 | 0 |  |  | 0 (tt) | RTL and routed logic | met |
| logic_reset: Outputs still unknown after reset, Icarus | ≤ 0 | 0 |  |  | 0 (tt) | RTL and routed logic | met |
| logic_setup: Worst setup slack at the slow and fast corners, 5% derate | ≥ 0 ns | 1.4 |  |  | 1.4 (tt) | RTL and routed logic | met |
| logic_hold: Worst hold slack at the slow and fast corners, 5% derate | ≥ 0 ns | 0.151 |  |  | 0.151 (tt) | RTL and routed logic | met |
| logic_route: Routing and DRC violations of the routed logic | ≤ 0 | 0 |  |  | 0 (tt) | RTL and routed logic | met |

## Curves

THD+N, efficiency and PSRR come from the real-number model with the block parameters of the typical corner (make thd-long (doc/model-results.md)). The model is noiseless, so its THD+N holds only distortion and the modulator's in-band residue. The efficiency curve is an estimate from three losses added to the load power: the idle power of the transistor idle run, conduction in the on-resistance of the model bench, and the rest of the transistor efficiency run's loss at 16 mW (carrier ripple, dead time and switching), held at its 16 mW value.

![datasheet_thdn.png](datasheet_thdn.png)
![datasheet_efficiency.png](datasheet_efficiency.png)
![datasheet_psrr.png](datasheet_psrr.png)

The start-up waveform comes from the start-up run at tt of the clean-clone run of .ci/run at b4b2ebc.

![start-up](datasheet_startup.png)

The integrator OTA as drawn (`make core`):

![OTA layout](ota_layout.png)
