# Interferer sweeps

The in-band tone (20 uA peak differential at a quarter of the bandwidth) is simulated with the model in time beside an interferer of 2 to 20 times the nominal bandwidth, and its gain is compared with that of a 2 uA tone alone. Every op-amp's output is held within the swing that its block run measured (the output where its DC gain error reaches 10 %), through a smooth limiter. The level at which the tone compresses by 1 dB is found by stepping the interferer up by 6 dB from 100 uA peak per side and then bisecting.

Every figure here is from the model, with the block runs of the model bench at slow_cold (1.08 V), made by `make sweeps, SWEEP_CORNER=slow_cold` on commit 18deaf3. Note that the model has no limit other than the op-amp swings, so the input switches and the photodiode are taken as linear, and OpampA's first-stage current is not modelled either. That current limits the circuit first, so the levels for 1 dB here are the model's and lie far above the circuit's.

## 1 MHz range

Trim code 2, -20 C. Swings per side: OpampA 405 mV, OpampB 428 mV, OpampC 398 mV.

| Interferer / BW | Compression at 100 uA (dB) | Level for 1 dB (uA per side) | Peak OpampA, B, C at 100 uA, per side (mV) | Result |
|---|---|---|---|---|
| 2 | 0.000 | 1049 | 145, 78, 99 | within 1 dB |
| 2.5 | 0.000 | 1420 | 115, 64, 66 | within 1 dB |
| 3 | 0.000 | 1726 | 126, 55, 50 | within 1 dB |
| 3.5 | 0.000 | 2009 | 130, 49, 42 | within 1 dB |
| 4 | 0.000 | 2238 | 130, 44, 36 | within 1 dB |
| 5 | 0.000 | 2780 | 128, 38, 31 | within 1 dB |
| 6 | 0.000 | 3378 | 126, 33, 27 | within 1 dB |
| 8 | 0.000 | 4777 | 122, 28, 25 | within 1 dB |
| 10 | 0.000 | 6331 | 119, 25, 23 | within 1 dB |
| 14 | 0.000 | 10648 | 116, 22, 22 | within 1 dB |
| 20 | 0.000 | over 20 mA | 113, 19, 22 | within 1 dB |

At 3.5 times the bandwidth, the specification's case, the tone compresses by 0.000 dB beside 100 uA per side, and by 1 dB beside 2009 uA per side.

## 4 MHz range

Trim code 1, -20 C. Swings per side: OpampA 405 mV, OpampB 428 mV, OpampC 398 mV.

| Interferer / BW | Compression at 100 uA (dB) | Level for 1 dB (uA per side) | Peak OpampA, B, C at 100 uA, per side (mV) | Result |
|---|---|---|---|---|
| 2 | 0.000 | 983 | 164, 86, 117 | within 1 dB |
| 2.5 | 0.000 | 1220 | 118, 73, 78 | within 1 dB |
| 3 | 0.000 | 1451 | 133, 62, 57 | within 1 dB |
| 3.5 | 0.000 | 1726 | 138, 54, 45 | within 1 dB |
| 4 | 0.000 | 2009 | 138, 47, 38 | within 1 dB |
| 5 | 0.000 | 2662 | 135, 39, 30 | within 1 dB |
| 6 | 0.000 | 3378 | 132, 33, 27 | within 1 dB |
| 8 | 0.000 | 5098 | 127, 28, 23 | within 1 dB |
| 10 | 0.000 | 7055 | 124, 24, 22 | within 1 dB |
| 14 | 0.000 | 11865 | 120, 21, 21 | within 1 dB |
| 20 | 0.000 | over 20 mA | 117, 19, 21 | within 1 dB |

At 3.5 times the bandwidth, the specification's case, the tone compresses by 0.000 dB beside 100 uA per side, and by 1 dB beside 1726 uA per side.

![Compression against interferer level and frequency, model](plots/sweeps.png)
