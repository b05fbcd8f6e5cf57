# Model of the TIA

The model is the differential half circuit of the TIA, written as its three transfer functions. OpampA with Rf // Cf gives A(s), the Tow-Thomas biquad of OpampB and OpampC gives H2(s), and the crossed C_IN turns the biquad's output into a current at the TIA input, so that

    H(s) = Y_CIN(s) H2(s)        T(s) = A(s) / (1 + A(s) H(s))

Every op-amp is an inverting macro-model, v_out = -a(s) v_in, with

    a(s) = A0 (1 + s/wz) / ((1 + s/w1) (1 + s/w2) (1 + s/w3)),    w1 = 2 pi GBW / A0

and every part of a bank is a capacitor behind its switch's on-resistance, Y = sC / (1 + sCR). With the op-amps as voltage sources, the two summing nodes of the biquad close by hand and no node analysis is needed:

    A   = Zf / (1 + (1 + Zf Ys) / a_A)                    Ys = photodiode branch + Y_CIN + s C_in,A
    H2  = (Y3 + G2 G5 / Dz) / (Y1 + Sy / a_B + G2 G3 / Dz)
    Dz  = Y2 + Sz / a_C

Here Y1 = sC1 + 1/R1, Y3 = sC3 + 1/R4, Y2 = sC2, G2, G3 and G5 are 1/R2, 1/R3 and 1/R5, and Sy and Sz are the sums of every admittance at OpampB's and OpampC's summing nodes, their input capacitance included. The signs follow v(outp) - v(outn) = +Rf (i(iinp) - i(iinn)), so A, H2 and H are all positive in band. `model.filter.ideal` gives A, H and T as python-control transfer functions with ideal op-amps. The finite-gain model is evaluated as frequency responses instead, because python-control multiplies the nested loops out into a transfer function of high order whose coefficients span too many decades to keep their zeros.

The noise of each source reaches the output through its own gain: OpampA's input noise through the noise gain of the closed outer loop, OpampB's and OpampC's through the biquad and C_IN, and each resistor's thermal noise as a current into its summing node. The output noise is integrated from 1 kHz to 20 MHz and referred to the passband transimpedance, as the noise bench does. The untrimmed output offset is OpampA's input offset, because the DC noise gain is 1 and C_IN blocks the biquad's offset.

## Where the figures come from

The model bench (`[[bench]] name = "model"` in signoff/tia.toml, `python3 -m model.bench`) builds the model at each corner and range from runs of the blocks at that corner, through the header and cell netlist that signoff gives it. OpampB is its extracted netlist there, as in every TIA row.

| Run | What it simulates | What the model takes |
|---|---|---|
| probes | every distinct kit capacitor and resistor of circuits/tia.sp, the demodulator resistor and the ADC capacitor, each tia_switch and tia_trim closed, and R1's shorting NMOS, at vcm with 1 V ac at 100 kHz | Rf, Cf, C1 to C3, R1 to R5, C_IN's fixed part, its 1 MHz part and each trim unit, the input wire loads, every switch's on-resistance |
| tia | the whole TIA through benches/fixture.inc, with its trim search, ac from 10 kHz to 200 MHz | the trim code, and the transistor response the model is compared with |
| opamp_a, opamp_b, opamp_c | each op-amp with tia_bias, its DC loop closed through 1 MH and 10 kOhm, its load per side of the range and code (resistors and capacitors of its output node to vcm, and for OpampB C_IN through the input node), ac from 1 kHz to 2 GHz, .noise, operating point | A0, GBW, second pole, zero and third pole (fitted), input capacitance at 1 MHz, input noise density, offset |
| swing | the three op-amps as inverting amplifiers of gain 4 with their DC loads, swept in DC past the rails | each op-amp's swing per side, the output where its gain error reaches 10 % |

Every block deck starts from a known point. Its circuit is first run as a 20 us transient from zero (`uic`), with the supply and the reference current ramped over the first microsecond and the op-amp's DC loop closed through 0 V in place of the 1 MH and without the 1 F coupling, so that it has the same nodes and the same DC solution. Each node that has moved by less than 0.1 mV over the last microsecond then gets a `.nodeset` at its final value in the deck proper. Nodes inside the off stack of a gate drift with leakage for far longer than the run, so they get none, and Newton finds them from the others. The deck proper must find every operating point by plain Newton from those node sets. A log that shows gmin or source stepping, or a transient operating point, fails the bench, because such a point can be a false one (the document Design failures, section False operating point in the model bench). The whole TIA's deck, with its trim search, is not a block deck and still starts from gmin stepping, as every TIA testbench does.

Against the block decks that solved their operating points from nothing (the CI run of tree 3b408b8), the decks from the known point (`signoff sim signoff/tia.toml model --corner typical,slow_cold,slow_hot,fast_cold --samples 0`, tree of commit 9d7ca92) moved every figure in dB by 0.00015 dB at most and every other figure by less than 0.04 %, and kept every trim code. The model's offset is below 1e-7 mV in both, a numerical zero of the symmetric circuit. The one exception is the model's noise at slow_cold in the 4 MHz range, 264.5 nA from the false operating point and 22.4 nA now.

The op-amp loads are ideal resistors and capacitors with the values that the probe run measured for the kit's parts at the same corner. OpampB drives C_IN into the TIA input, which near OpampB's crossover is no virtual ground, so its load is C_IN in series with the photodiode (behind the demodulator resistor) and OpampA's input capacitance, which is why OpampA runs first. The GBW is |a| f in the -20 dB/decade region. The zero and the two upper poles are fitted to the measured response in log magnitude and phase, from a twentieth of the GBW down to where the gain falls to 0.2, and the fit fails when its rms error exceeds 0.3. The printed second pole is therefore the effective one of that fit. In the 1 MHz range, where each op-amp's 1 MHz Miller part sits in its own branch with its own nulling resistor, the fit places a pole and a zero close together near a few MHz.

The bench prints att5_error_db, the absolute difference between model and transistors in the attenuation (passband at 100 kHz over the response at five times the nominal bandwidth), which the specification's row model_agreement holds to 2 dB. It also prints both attenuations, both passbands, the model's noise and offset, and every block figure it used.

## Agreement with the transistors

From `signoff sim signoff/tia.toml model --corner CORNER --samples 0` at each corner, on commit 9353d76 (OpampB extracted, the other blocks schematic). One run of the bench, one corner and range, took 25 to 35 s of one core.

| Corner | Range | Trim code | Attenuation at 5 BW, transistors | Model | Error (limit 2 dB) |
|---|---|---|---|---|---|
| typical | 1 MHz | 7 | 36.84 dB | 36.35 dB | 0.49 dB |
| typical | 4 MHz | 6 | 35.26 dB | 34.44 dB | 0.82 dB |
| slow_cold | 1 MHz | 2 | 35.17 dB | 34.70 dB | 0.47 dB |
| slow_cold | 4 MHz | 1 | 33.71 dB | 32.85 dB | 0.86 dB |
| slow_hot | 1 MHz | 2 | 35.19 dB | 34.83 dB | 0.36 dB |
| slow_hot | 4 MHz | 1 | 33.74 dB | 33.12 dB | 0.62 dB |
| fast_cold | 1 MHz | 12 | 39.28 dB | 38.80 dB | 0.48 dB |
| fast_cold | 4 MHz | 12 | 38.46 dB | 37.31 dB | 1.15 dB |

At typical in the 4 MHz range the model's noise is 28.1 nA, against 28.0 nA in the noise row of the whole signoff run on commit 81ccb84. Along the whole response at typical, the model is within 0.2 dB of the transistors up to twice the bandwidth and within 1 dB from four to six times the bandwidth in both ranges. It puts less depth into the notch (at three times the bandwidth the model's response is 5.4 dB above the transistors' in the 4 MHz range and 1.5 dB above in the 1 MHz range), and from six to twenty times the bandwidth it shows up to 2.3 dB less attenuation than the circuit in the 4 MHz range and within 1.3 dB in the 1 MHz range. At forty times the bandwidth it lies 7 to 9 dB under the circuit, where the fitted poles of OpampA no longer follow its response. The model's attenuation is therefore pessimistic near the notch and above six times the bandwidth. The plot is made by model/plot.py (`make model-plot`) from the typical runs of the table.

![Model against transistors at typical](plots/model_response.png)

## The model in time

Compression needs the op-amps' swing limits, which a frequency response cannot hold, so `model.transient` integrates the same half circuit in time with scipy's LSODA. The summing nodes and the photodiode node are capacitive nodes, and each op-amp is a chain of its three poles and its zero whose output passes a smooth limiter. The limiter's level puts its 10 % gain error at the swing that the swing run measured. A hard clip made the solver chatter, which is why the limiter is smooth, and the op-amp's first two states slow down as they run past the rails so that they cannot wind up. Switch resistances are left out there, and the model in time holds no limit on OpampA's first-stage current, which limits the circuit first, so its compression levels lie far above the circuit's. A 1 uA tone alone gives the same gain as the frequency response within 0.2 %, with the switch resistances the only difference. `make sweeps` uses it for the record Interferer sweeps. At 3.5 times the bandwidth and 100 uA per side, OpampB swings 49 mV per side there (1 MHz range, slow_cold, with the tone on top), against 36 mV that V = I / (w C_IN) gives for the interferer alone with the 125 pF of C_IN at that code.

## Planted fault

tests/faults/c3_side2_on_outp.patch hangs the fixed C3 of side 2 from outp instead of outn. For differential signals the two fixed C3 parts then cancel. The model reads C3 from side 1 and takes the circuit as symmetric, so model_agreement fails. Figures from `signoff sim signoff/tia.toml model --corner CORNER --samples 0` on a copy of commit 9353d76 with the patch applied. The row fails in the 4 MHz range at every corner. The patched search also ends on code 0 in the 4 MHz range at all corners but fast_cold. The fault is planted on the same row at the crossings (crossing_model_agreement in signoff/tia_crossing.toml), where the patched model is off by 2.70 and 9.52 dB in the 4 MHz range (1.90 and 1.94 dB in the 1 MHz range) and the clean one agrees within 0.31 to 0.71 dB (`signoff sim signoff/tia_crossing.toml model --corner ss_bcs_hot,ff_wcs_cold --samples 0`, tree of commit 9d7ca92), so that its reruns overlap the main configuration's runs.

| Corner | att5_error_db, 1 MHz, clean / patched | 4 MHz, clean / patched |
|---|---|---|
| typical | 0.49 / 1.91 | 0.82 / 7.17 |
| slow_cold | 0.47 / 1.72 | 0.86 / 5.14 |
| slow_hot | 0.36 / 1.65 | 0.62 / 4.07 |
| fast_cold | 0.48 / 2.20 | 1.15 / 15.85 |

## What did not work

A two-pole op-amp model (GBW and a second pole taken from the phase at unity gain) left 2.5 dB of error at typical and 2.1 dB at slow_hot in the 4 MHz range, because OpampA's response flattens above 5 MHz in its load (a zero, most likely its nulling resistor's) and then falls faster near 100 MHz. With the measured open-loop responses in place of any fit the error was still 0.9 dB at typical and 1.25 dB at slow_hot, which is what the representative loads leave out. The zero and the third pole bring the fit close to the measured responses. With C_IN taken to vcm as OpampB's load, the model's response from eight to fourteen times the bandwidth in the 4 MHz range was 2.4 to 7.6 dB above the circuit's at typical, because OpampB's second pole came out too low. C_IN through the input node brought that to 2.3 dB at most, for a shallower notch in the model.

The op-amp runs first closed the DC loop through 1 TOhm, whose operating point failed at typical after four minutes of stepping, and then through 1 MH alone, which failed at slow_cold in the 1 MHz range for OpampA and OpampC. All three op-amps in one deck failed there too with the 10 kOhm added, and `.nodeset` made ngspice crash. One deck for each op-amp with 1 MH and 10 kOhm converged at every corner run, but only after gmin stepping. Node sets taken from a settling transient of the same circuit do not crash it, and every block deck now converges from them by plain Newton.
