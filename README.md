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

Every figure below comes from the run `signoff run signoff/tia.toml` of 2026-12-23 on commit 81ccb84 (SIGNOFF OPEN, with only the model and tia_ctrl rows failing, all on the pending list), which is the run that CI repeats, and the last two rows from `signoff run signoff/tia_crossing.toml` of the same commit (SIGNOFF PASS). OpampB is drawn, so every TIA row ran on its extracted netlist (capacitance only, parallel fingers merged) with the other blocks as schematics with junction areas and estimated wire loads: the source column says "extracted" for every row, and signoff's tables say "schematic" because the other blocks are not drawn. Each bench first runs the 27 C, 1.20 V trim search of its corner, process, passives and reference current, and then runs at the corner's supply and temperature. Typical is tt, 1.20 V, 27 C; the worst case is over typical, slow_cold, slow_hot and fast_cold, and the margin is to the nearer limit. Rows marked open are on the pending list.

| Row | Limit | Typical, 1 MHz | Typical, 4 MHz | Worst (where) | Margin | Source | Status |
|---|---|---|---|---|---|---|---|
| Passband transimpedance, 100 kHz | 78.5 to 81.5 dBOhm | 79.98 | 80.00 | 78.98 (fast_cold, 1 MHz) | 0.48 dB | extracted | met |
| -3 dB bandwidth, 1 MHz range, after the trim | 0.75 to 1.25 MHz | 1.000 | | 0.922 (slow_hot) | 0.17 MHz | extracted | met |
| -3 dB bandwidth, 4 MHz range, after the trim | 3.0 to 5.0 MHz | | 4.003 | 3.608 (slow_hot) | 0.61 MHz | extracted | met |
| Least attenuation, 3.5 to 20 x BW | 25 dB (30 stretch) | 36.8 | 35.1 | 32.18 (slow_hot, 4 MHz) | 7.18 dB (stretch 2.18) | extracted | met, stretch met |
| Notch position over the nominal BW (own row) | 2.25 to 3.75 | 2.88 | 2.94 | 3.698 (fast_cold, 4 MHz) | 0.052 | extracted | met |
| Notch depth (own row) | 40 dB | 50.2 | 61.2 | 44.85 (slow_cold, 1 MHz) | 4.85 dB | extracted | met |
| Trim code found (own row) | 1 to 14 | 7 | 6 | 1 (slow_cold and slow_hot, 4 MHz); 12 (fast_cold) | 0 steps | extracted | met |
| Compression at 1.08 V, tone beside the blocker | 1 dB | -0.003 | -0.008 | -0.0006 (fast_cold, 1 MHz) | 1.0 dB | extracted | met |
| Compression, 20 mismatch samples, slow_cold | 1 dB | | | -0.009 (1 MHz), -0.043 (4 MHz) | 0.96 dB | extracted | met |
| Output offset, untrimmed | 25 mV | 0.00 | 0.00 | 0.0000003 (slow_hot, 4 MHz) | 25 mV | extracted | met |
| Output offset, 20 mismatch samples, slow_cold | 25 mV | | | 1.53 (both ranges, sample 4) | 23.5 mV | extracted | met |
| Output noise, 1 kHz to 20 MHz, 4 MHz range | 40 nA (20 stretch) | | 28.0 | 31.37 (fast_cold) | 8.6 nA | extracted | met, stretch missed |
| Supply current, 4 MHz range | 4 mA | | 3.33 | typical only | 0.67 mA | extracted | met |
| Tone transimpedance beside the blocker, typical | 78.5 to 81.5 dBOhm | | 80.15 | typical only | 1.35 dB | extracted | met |
| Tone transimpedance beside the blocker, every corner | 78.5 to 81.5 dBOhm | 79.87 | 80.15 | 81.436 (slow_hot, 4 MHz) | 0.064 dB | extracted | met, thin |
| OpampA loop margin in place | 45 deg | 73.5 | 80.9 | 65.0 (fast_cold, 1 MHz) | 20.0 deg | extracted | met |
| OpampB loop margin in place | 45 deg | 64.5 | 61.9 | 57.8 (slow_cold, 1 MHz) | 12.8 deg | extracted | met |
| OpampC loop margin in place | 45 deg | 102.3 | 92.8 | 84.0 (fast_cold, 4 MHz) | 39.0 deg | extracted | met |
| Outer loop margin (biquad through C_IN) | 45 deg | 65.1 | 79.7 | 56.6 (fast_cold, 1 MHz) | 11.6 deg | extracted | met |
| Worst CMFB loop margin | 45 deg | 59.7 | 65.3 | 54.8 (fast_cold, 1 MHz) | 9.8 deg | extracted | met |
| Loop margins at the top code, fast_cold (own rows) | 45 deg | | | 54.4 (CMFB, 1 MHz) | 9.4 deg | extracted | met |
| Loop margins at the bottom code, slow_hot (own rows) | 45 deg | | | 63.5 (CMFB, 1 MHz) | 18.5 deg | extracted | met |
| Start-up settling after a 10 us ramp, both orders | 10 us | 0 | 0 | 0 (every corner) | 10 us | extracted | met |
| Recovery after a 30 pC and a 300 pC input pulse (own row) | 10 us | 2.94 | 1.48 | 4.04 (slow_hot, 1 MHz) | 6.0 us | extracted | met |
| Notch depth, start-up and overload recovery at ss_bcs_hot and ff_wcs_cold (own rows) | 40 dB, 10 us, 10 us | | | 40.50 dB (ss_bcs_hot, 4 MHz), 0.54 us, 3.91 us | 0.50 dB, 9.5 us, 6.1 us | extracted | met, thin |
| Loop margins at ss_bcs_hot and ff_wcs_cold (own rows) | 45 deg | | | 50.1 (CMFB, ss_bcs_hot, 1 MHz); OpampB 56.0 (ff_wcs_cold, 4 MHz) | 5.1 deg | extracted | met |
| Model against transistors, attenuation at 5 x BW (model bench) | 2 dB | 0.49 | 0.82 | 1.15 (fast_cold, 4 MHz) | 0.85 dB | model against extracted | met, own run |
| Range controller bench, reset test and flow | 0 failures, 0 ns slack | | | | | | open, not built |

After the trim the bandwidth lies within -7.8 % and +6.5 % of nominal in the 1 MHz range and within -9.8 % and +7.9 % in the 4 MHz range, inside the 15 % that the architecture budgets. Thin margins: the slow die finds code 1, the lowest that keeps a spare step, so trim_headroom is met with no step to spare; the tone row at slow_hot is 0.064 dB under its upper limit, because there the passband is 80.92 dBOhm and the response has risen by 0.44 dB at the tone's 1 MHz, on the way to 1.15 dB of peaking (ac bench of the same run); and the notch at ss transistors with bcs passives and 85 C is 40.5 dB deep, because R1 is a compromise between that crossing and the cold ones (doc/failures.md). Each loop's gain-bandwidth and crossover in place, per corner and code, are in doc/loops.md (`make loops`); the runs at all four crossings of the specification's ranges, outside CI, are in doc/crossings.md (`make crossings`), with no binding row missed.

The model row is not from the whole run above but from `signoff sim signoff/tia.toml model --corner CORNER --samples 0` at each of the four corners on commit 9353d76, in both ranges. The document Model of the TIA gives every corner, the model's equations and the block runs it is built from. `make sweeps` runs the model in time against interferer frequency and level at slow_cold, and writes the record Interferer sweeps: at 3.5 times the bandwidth the tone compresses by 1 dB only beside 2.0 mA per side (1 MHz range) and 1.7 mA (4 MHz range), 17 or more times the nominal interferer.

The stop band of the inverse Chebyshev response is equiripple at about 35 dB below the passband, with its notch at about three times the bandwidth (doc/plots/ac_response.png, made by `make plots` from the typical ac run).

![Transimpedance at typical](doc/plots/ac_response.png)

## Running it

Two commands do all set-up on a fresh machine with the kit at $PDK_ROOT, ngspice and the `signoff` command installed:

```
make main    # OpampB's layout and extraction, the loop budget, then every testbench at the typical corner
make test    # unit tests, the loop budget gate, and `signoff run` on each configuration in signoff/
```

`.ci/run` installs what the checks use and calls `make test`. A whole CI run on a clean clone with an empty HOME took 1382 s (23 min) on 8 cores (2026-12-23, commit 2430cee), almost all of it the three `signoff run`s: signoff/tia.toml about 20 min, signoff/tia_crossing.toml about 2 min, signoff/opampb.toml 10 s. `make sim BENCH=ac CORNER=typical` runs one testbench at one corner.

Planted faults, each a patch that signoff applies to a copy and that must turn a passing check into a failing one: tests/faults/trim_bit3_enable.patch (the top 4 MHz trim unit enabled by sel1m, caught by trim_headroom at fast_cold) and tests/faults/c3_side2_on_outp.patch (side 2 of C3 on outp, a fault that moves a figure of the model, caught by model_agreement) in signoff/tia.toml, and tests/faults/opampb_layout_resistor_jumpers.patch (caught by LVS) in signoff/opampb.toml. The logic fault comes with tia_ctrl.

`signoff` is the project's sign-off tool and is needed for both commands. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints. The specification's rows and corners live in signoff/tia.limits.toml, which must stay equal to the locked copy. The rest of the configuration (cells and testbenches) is signoff/tia.toml. signoff/tia_crossing.toml holds the project's own rows at the two crossings of the ranges where the biquad's damping is tightest, and signoff/opampb.toml signs off OpampB's layout.

Tools: ngspice 45 with the kit's OSDI models and its d_cosim code model, Icarus Verilog 13 (tia_ctrl in the function and range-change testbenches, compiled by `make cosim`), the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python module ($PYTHON_EXE) for the layout, Magic and Netgen (run by signoff) for extraction and LVS, Python 3.11 with numpy, scipy, control, matplotlib and pytest (installed by `make setup` from requirements.txt).

## Blocks

| Block | File | Contents |
|---|---|---|
| tia | circuits/tia.sp | top netlist: Rf, Cf, C_IN, the biquad's passives, every capacitor bank, wire loads |
| opampa | circuits/opampa.sp | TIA amplifier: PMOS-input folded cascode, common-source output, Miller compensation, resistive-averaging CMFB |
| opampb | circuits/opampb.sp | lossy integrator, drives C_IN: PMOS input, folded cascode, Monticelli class-AB output, Miller, CMFB |
| opampc | circuits/opampc.sp | integrator: same topology as OpampA, own sizing |
| tia_bias | circuits/tia_bias.sp | copies of the reference current for each op-amp, vcm at 0.4 VDD |
| tia_switch | circuits/tia_switch.sp | one switched 1 MHz part of a bank: series switch on both plates, park switches, gate drivers |
| tia_trim | circuits/tia_trim.sp | one C_IN trim unit pair: series switches on both plates of both sides, park switches, break-before-make drivers from its trim bit and enable |

C_IN is a fixed part plus binary-weighted trim units, four bits for each range on the same pins trim0 to trim3: the 4 MHz units (1.865 pF steps) serve both ranges, and the 1 MHz units (6.34 pF more per step) add to them only while sel1m is high. Codes 1 to 14 cover 0.67 to 1.35 of the value that centres the typical die, in bandwidth steps under 6 %, with a spare code at each end. The code is found at production test at 27 C and 1.20 V, one word for each range, and every bench models that test before it runs (benches/trim.inc).

The biquad's damping resistor R1 is 10.7 kOhm in the 4 MHz range and 17.4 kOhm in the 1 MHz range (an NMOS driven by park1m shorts the series part). The notch makes the outer loop conditionally stable, and with 17.4 kOhm in the 4 MHz range an overload pulse left the biquad oscillating, as did the start-up at ss transistors with bcs passives and 85 C with 13 kOhm; the overload bench and signoff/tia_crossing.toml hold that (doc/failures.md, doc/design_review.rst, row R13).

OpampB is drawn (layout/opampb.py, `make layout`, the kit's PCells with a common-centroid input pair) and signed off on its own in signoff/opampb.toml: DRC, LVS and its loop margin on Magic's extracted netlist. `make extract` also merges its parallel fingers (layout/merge_fingers.py) into the netlist that every TIA row simulates. Area 219.6 x 227.4 um (49,930 um2), 2,177 fF of extracted wiring capacitance, and 77.1 deg of loop margin in its own bench at worst (slow_cold, 1 MHz), from `signoff run signoff/opampb.toml` of 2026-12-23 (SIGNOFF PASS).

![OpampB layout](doc/plots/opampb_layout.png)

Every 1 MHz part of a bank (Cf, C_IN, C1, C2, C3 and each op-amp's Miller capacitor) has a series switch on both plates and a park switch to vcm on both plates, so in the 4 MHz range an idle part loads neither its op-amp nor the virtual ground.

## Ports

| Port | Direction | Description |
|---|---|---|
| iinp, iinn | input | baseband current; the nodes are virtual grounds at vcm |
| outp, outn | output | differential output; v(outp) - v(outn) = 10 kOhm x (i(iinp) - i(iinn)) in band |
| sel1m | input | high connects the 1 MHz part of every bank |
| park1m | input | high parks the idle 1 MHz parts at vcm, and shorts R1's 1 MHz part |
| trim0 to trim3 | input | C_IN trim code of the selected range, trim0 the least significant bit; high connects a unit |
| iref | input | 10 uA reference current, sunk into a diode-connected NMOS |
| vdd, vss | supply | 1.08 to 1.32 V |

The 4 MHz range is sel1m low and park1m high; the 1 MHz range is sel1m high and park1m low. The benches drive every control pin through 2 kOhm and 0.25 pF from levels that follow the supply (benches/drivers.inc). In the function testbench and the range-change run these levels come from tia_ctrl itself (rtl/tia_ctrl.sv), which runs in Icarus inside ngspice through d_cosim (benches/logic.inc) with its 20 MHz clock running throughout, its reset and both trim words. The trim search that every bench runs first still drives the pins directly, because XSPICE's event nodes carry no ac analysis, and the code that it finds goes into the controller as the selected range's word, as the host would load it after production test. The function testbench then reads the tone in a window after ready has risen (about 13.1 us after reset).

`make range-change` runs the range-change testbench at slow_hot outside CI (range_change/tia_range_change.toml) and writes doc/range_change.md, doc/range_change.csv and doc/plots/range_change.png, which give the settling after each change of range and of the active trim word.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| layout/ | OpampB's layout script and the finger merge of its extracted netlist |
| crossings/ | configuration and report of the runs at the crossings of the ranges (outside CI) |
| range_change/ | configuration of the range-change run (outside CI) |
| benches/ | ngspice testbenches, one a figure group, and the read-out script |
| model/ | the model of the TIA and its bench, the interferer sweeps in time, the macro-model of the nested loops (loop budget), measurement functions |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | unit tests of the model and the read-outs; inputs in tests/cases/ |
| doc/ | model, interferer sweeps, loop budget, loops in place, crossings, design review, design failures, plots |
