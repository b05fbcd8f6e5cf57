# handrange-tia

A fully differential transimpedance amplifier for the receive channel of a lock-in optical sensor, on IHP SG13G2. It turns the baseband current of a passive current-mode demodulator into a differential voltage for the ADC with 80 dBOhm in band and a third-order inverse Chebyshev response. One pin selects a bandwidth of 1 MHz or 4 MHz. The supply is 1.08 to 1.32 V and the temperature range -20 to 85 C.

The filter is embedded in the TIA's feedback, so T(s) = A(s) / (1 + A(s) H(s)). OpampA with Rf // Cf is a single-pole TIA, A(s). A fully differential Tow-Thomas biquad with finite zeros (OpampB, lossy integrator, and OpampC, integrator) takes the TIA output and drives the shunt capacitors C_IN back into the TIA inputs, crossed, so H(s) = s C_IN H2(s). Out-of-band current returns to the input through C_IN and never swings OpampA. The biquad's poles are the notch of T, at about three times the bandwidth. The method follows C. P. Sekyiamah, "Design of a 20 MHz Transimpedance Amplifier with Embedded Low-Pass Filter for a Direct Conversion Wireless Receiver", M.S. thesis, Texas A&M University, 2011: section 3.2 for the synthesis of the third-order inverse Chebyshev feedback and section 3.3 for its Tow-Thomas implementation. Here OpampB, which drives C_IN, is the fast amplifier and OpampA the slow one, because OpampA's loop contains OpampB's closed-loop pole, as the loop budget document in doc/ shows.

```
            +----------- Rf // Cf -----------+
            |                                |
 iinp/iinn -+--> OpampA (TIA, A(s)) ---------+----------------------> outp/outn
            ^                                |
            |                                | C3, R4        | R5
            |                                v               v
            |                        OpampB (lossy int.) --> OpampC (integrator)
            |                           ^  C1, R1  |    R3        |
            |                           +----------+<---- R2 -----+  (crossed)
            |                                      |
            +---------------- C_IN (crossed) ------+
```

## Results

All figures are from the schematic netlists (junction areas and estimated wire loads, no layout), in the run `signoff run signoff/tia.toml` of 2026-12-22 at commit 9cf0661, which is the run that CI repeats. Typical is tt, 1.20 V, 27 C; the worst case is over typical, slow_cold, slow_hot and fast_cold. Rows marked open are on the pending list.

| Row | Limit | Typical, 1 MHz | Typical, 4 MHz | Worst (where) | Status |
|---|---|---|---|---|---|
| Passband transimpedance, 100 kHz | 78.5 to 81.5 dBOhm | 79.98 | 80.00 | 79.00 (fast_cold, 1 MHz) | met |
| -3 dB bandwidth | 0.75 to 1.25 / 3.0 to 5.0 MHz | 0.967 | 3.862 | 1.305 (fast_cold, 1 MHz), 5.148 (fast_cold, 4 MHz) | open |
| Least attenuation, 3.5 to 20 x BW | 25 dB (30 stretch) | 36.2 | 34.5 | 34.3 (slow_hot, 4 MHz) | met |
| Notch position over the nominal BW (own row) | 2.25 to 3.75 | 2.95 | 2.84 | 2.28 (slow_hot, 4 MHz) | met |
| Notch depth (own row) | 40 dB | 61.1 | 45.1 | 42.5 (slow_hot, 4 MHz) | met |
| Compression at 1.08 V, tone beside the blocker | 1 dB | -0.005 | -0.012 | -0.001 (fast_cold) | met |
| Compression, 20 mismatch samples, slow_cold | 1 dB | | | -0.012 (1 MHz), -0.023 (4 MHz) | met |
| Output offset, 20 mismatch samples, slow_cold | 25 mV | | | 1.52 (both ranges) | met |
| Output noise, 1 kHz to 20 MHz, 4 MHz range | 40 nA (20 stretch) | | 29.3 | 32.0 (fast_cold) | met, stretch missed |
| Supply current, 4 MHz range | 4 mA | | 3.12 | typical only | met |
| Tone transimpedance beside the blocker | 78.5 to 81.5 dBOhm | 79.87 | 80.14 | 81.25 (slow_hot, 4 MHz) | met |
| OpampA loop margin in place | 45 deg | 55.2 | 68.9 | 44.2 (fast_cold, 1 MHz) | open |
| OpampB loop margin in place | 45 deg | 65.3 | 57.6 | 50.9 (slow_cold, 4 MHz) | met |
| OpampC loop margin in place | 45 deg | 103.5 | 92.1 | 83.3 (fast_cold, 4 MHz) | met |
| Outer loop margin (biquad through C_IN) | 45 deg | 47.1 | 69.0 | 37.5 (fast_cold, 1 MHz) | open |
| Worst CMFB loop margin | 45 deg | 70.6 | 69.6 | 67.3 (fast_cold, 1 MHz) | met |
| Start-up settling after a 10 us ramp, both orders | 10 us | 0 | 0 | 0 | met |
| Model against transistors | 2 dB | | | | open, not built |
| Range controller bench, reset test and flow | 0 failures, 0 ns slack | | | | open, not built |

The stop band of the inverse Chebyshev response is equiripple at about 35 dB below the passband, with its notch at about three times the bandwidth (doc/plots/ac_response.png, made by `make plots` from the typical ac run).

![Transimpedance at typical](doc/plots/ac_response.png)

## Running it

Two commands do all set-up on a fresh machine with the kit at $PDK_ROOT, ngspice and the `signoff` command installed:

```
make main    # loop budget, then every testbench at the typical corner, printing each table
make test    # unit tests, the loop budget gate, and `signoff run` on each configuration in signoff/
```

`.ci/run` installs what the checks use and calls `make test`. A whole CI run on a clean clone took 503 s on 8 cores (2026-12-22), of which `signoff run` is about 480 s. `make sim BENCH=ac CORNER=typical` runs one testbench at one corner.

`signoff` is the project's sign-off tool and is needed for both commands. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints. The specification's rows and corners live in signoff/tia.limits.toml, which must stay equal to the locked copy. The rest of the configuration (cells and testbenches) is signoff/tia.toml.

Tools: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, scipy, control, matplotlib and pytest (installed by `make setup` from requirements.txt).

## Blocks

| Block | File | Contents |
|---|---|---|
| tia | circuits/tia.sp | top netlist: Rf, Cf, C_IN, the biquad's passives, every capacitor bank, wire loads |
| opampa | circuits/opampa.sp | TIA amplifier: PMOS-input folded cascode, common-source output, Miller compensation, resistive-averaging CMFB |
| opampb | circuits/opampb.sp | lossy integrator, drives C_IN: PMOS input, folded cascode, Monticelli class-AB output, Miller, CMFB |
| opampc | circuits/opampc.sp | integrator: same topology as OpampA, own sizing |
| tia_bias | circuits/tia_bias.sp | copies of the reference current for each op-amp, vcm at 0.4 VDD |
| tia_switch | circuits/tia_switch.sp | one switched 1 MHz part of a bank: series switch on both plates, park switches, gate drivers |

Every 1 MHz part of a bank (Cf, C_IN, C1, C2, C3 and each op-amp's Miller capacitor) has a series switch on both plates and a park switch to vcm on both plates, so in the 4 MHz range an idle part loads neither its op-amp nor the virtual ground.

## Ports

| Port | Direction | Description |
|---|---|---|
| iinp, iinn | input | baseband current; the nodes are virtual grounds at vcm |
| outp, outn | output | differential output; v(outp) - v(outn) = 10 kOhm x (i(iinp) - i(iinn)) in band |
| sel1m | input | high connects the 1 MHz part of every bank |
| park1m | input | high parks the idle 1 MHz parts at vcm |
| iref | input | 10 uA reference current, sunk into a diode-connected NMOS |
| vdd, vss | supply | 1.08 to 1.32 V |

The 4 MHz range is sel1m low and park1m high; the 1 MHz range is sel1m high and park1m low. The range controller that will drive these pins is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| benches/ | ngspice testbenches, one a figure group, and the read-out script |
| model/ | macro-model of the nested loops (loop budget), measurement functions |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | unit tests of the model and the read-outs; inputs in tests/cases/ |
| doc/ | loop budget, design review, design failures |
