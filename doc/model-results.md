# Model results

*Written by `make thd-long` (torrentmeas/long.py) at b4b2ebc with uncommitted changes; the numbers are also in model-results.csv.*

These are long records on the real-number model (`make model`) with the block parameters of the typical corner, 3.6 V, from signoff sim of the model bench at tt. The model has no noise, so its THD+N is the distortion and the modulator's in-band residue from 20 Hz to 20 kHz. Every record starts 200 µs after its tone and holds one whole period of the load current.

## THD+N against output power, 1 kHz

| Load power (mW) | THD (dB) | THD+N (dB) |
|---|---|---|
| 0.1 | -81.1 | -81.1 |
| 0.5 | -76.6 | -76.6 |
| 2 | -73.5 | -73.5 |
| 8.01 | -72.4 | -72.4 |
| 16 | -72.9 | -72.9 |
| 25 | -73.9 | -73.9 |
| 32 | -74.6 | -74.6 |

## THD+N against frequency, 16 mW

| Frequency (Hz) | Load power (mW) | THD (dB) | THD+N (dB) |
|---|---|---|---|
| 100 | 16 | -107.2 | -107.2 |
| 200 | 16 | -96.6 | -96.6 |
| 500 | 16 | -81.6 | -81.6 |
| 1000 | 16 | -72.9 | -72.9 |
| 2000 | 16 | -67.9 | -67.9 |
| 5000 | 16.3 | -63.6 | -63.6 |
| 10000 | 17.1 | -214.6 | -214.6 |

Harmonics above 20 kHz are not counted, so the THD at 10 kHz holds the second harmonic alone.

## PSRR against frequency, 100 mV on 3.6 V, input shorted

| Frequency (Hz) | PSRR (dB) |
|---|---|
| 100 | 177.2 |
| 217 | 207.0 |
| 500 | 175.6 |
| 1000 | 110.2 |
| 2000 | 138.1 |
| 5000 | 121.1 |
| 10000 | 106.0 |
| 20000 | 169.3 |

The typical corner's parameters hold no mismatch, so this is the PSRR of the circuit as drawn; the specification's row is judged on the mismatch samples by the model bench.

## THD against the bridge's edge error (review R1)

The bridge's equivalent edge delays against load current come from the pre-driver and bridge sweep of the model bench. Their spread about the mean, which is what the dead time turns into distortion, is scaled here.

| Scale | Spread of edge delay (ns) | THD at 1 kHz, 16 mW (dB) |
|---|---|---|
| 0 | 0.00 | -72.9 |
| 0.5 | 2.06 | -72.9 |
| 1 | 4.11 | -72.9 |
| 2 | 8.23 | -72.7 |
| 4 | 16.45 | -72.2 |

## Idle noise, an estimate

From .noise on the front end with the modulator replaced by its averaged gain (signoff sim of the noise bench at tt, benches/noise.sp). ngspice has no periodic noise analysis, so the sampling of the ripple and the comparators' and bridges' own noise are not in it. The output noise from 20 Hz to 20 kHz is 60.8 µV rms, 84.8 dB below full scale.

| Block | Output noise (µV rms) |
|---|---|
| ota | 50.5 |
| loopnet | 33.8 |
| source | 1.7 |
| bench | 0.0 |

## Failed runs

None.
