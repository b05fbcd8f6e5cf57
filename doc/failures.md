# Design failures

Each note gives what failed, why, and what was changed.

## Kit model of wide single fingers
A single PMOS finger of 20 um had 1.5 times the on-resistance per um of a 10 um finger, 30 um had 6.5 times, and a single NMOS finger of 90 um came out 30 % stronger than nine 10 um fingers. The kit's lv MOS parameters are fitted for finger widths of 0.15 to 10 um, and the model goes wrong outside that range. Every device wider than 10 um now sets `ng` so that no finger exceeds 10 um; with `ng` set, a device matches m copies of a 10 um device. `nf` has no effect in the kit's subcircuit.

## Subcircuit parameter named ln
tia_switch first named its gate lengths `ln` and `lt`. ngspice reads `ln` as the natural logarithm, so `l={ln}` reached the kit's model as an undefined `l` and the run stopped with "Undefined parameter [l]". The parameters are now `lser`, `ltg` and `lpark`.

## CMFB loop hidden from the stability testbench
The first stability bench broke each op-amp at its output pins, differential and common mode. The common-mode injection found loop gains below 1, because every op-amp sensed its output common mode inside its own subcircuit, ahead of the break, so the CMFB loop was never opened. Breaking instead between the sense node and the CMFB input gave a negative loop gain at low frequency for OpampA, although the TIA settles: with the CMFB open, the TIA's input common mode follows the output through Rf, and the input pair's tail then closes a positive common-mode loop, so the broken system is unstable on its own and a Bode margin at that point means nothing. The op-amps now take their sense resistors from separate ports (sensep, sensen), which the top joins to the outputs on the load side of the break. A common-mode injection at the op-amp outputs then opens the CMFB loop and every outer common-mode path at once.

## Tone window off by a fraction of a sample
The function bench's read-out refused its own data. The time step was passed to the transient as a printed number with six significant digits (1.78571 ns for 1/(40 x 14 MHz)), so two tone periods held 1120.003 samples, not a whole number, and the read-out rejects a window that is not whole. The step is now 1/(1000 x the range), 1 ns or 4 ns, which prints exactly.

## OpampB unstable in place
OpampB's first cut had 62 deg in its own testbench but 17 deg in the whole TIA at typical in the 4 MHz range (schematic runs of the stability testbench). In place its output drives C_IN into the TIA input, which above about 50 MHz is no virtual ground but the photodiode's 10 pF behind 100 Ohm, so the output pole sits near the 90 MHz crossover. The output PMOS was also 250 um at L = 0.4 um, and its 1.1 pF of gate capacitance on the Miller node pulled the output pole down further. The fix tripled the fixed Miller capacitor (to 2.6 pF), cut the output PMOS to 3.75u/0.15u units, doubled the top sources to lift the folding-node pole, and moved the nulling resistor to 1.4 kOhm. The margin is now 58 deg (4 MHz) and 65 deg (1 MHz) at typical in the signoff run of 2026-12-22 (schematic). Quadrupling the Miller capacitor in the 1 MHz range pulled OpampA and the outer loop under 45 deg there, so OpampB's switched Miller part equals its fixed part and the 1 MHz range has twice, not four times, its Miller capacitance.

## OpampB latched at a rail at start-up
With iref up before the supply, OpampB settled with both outputs at VDD. Its fixed folding sinks (170 uA) were larger than the top sources (80 uA), so when the input common mode rose beyond the PMOS pair's range and cut the pair off, the sinks pulled the folding nodes down and held the outputs high, and the CMFB could only remove its own share. The fixed sinks are now 60 uA, under the top sources, and the CMFB share carries the rest (about 160 uA at balance). Both ramp orders now settle before the ramp ends at every corner (startup row, signoff run of 2026-12-22, schematic).

## Notch shallow and low with the first biquad values
With R1 = 100 kOhm (a design Q of 20) and R2 = R3 = 1/(wp C), the notch was only 35 dB deep and sat at 2.59 times the bandwidth. The excess phase of OpampB and OpampC in the two-integrator loop enhances the Q past infinity and pulls the resonance down, so a higher design Q made the notch shallower, not deeper. R1 is now 17.4 kOhm, which the enhancement brings close to an undamped pole, and R2 = R3 are 14 % low. The notch is 45 dB (4 MHz) and 61 dB (1 MHz) deep at 2.84 and 2.95 times the nominal bandwidth (typical, signoff run of 2026-12-22, schematic).

## Bandwidth of the 1 MHz range off by 7 %
With Cf and C_IN scaled by exactly four, the 1 MHz range came out 7 % wider than the 4 MHz range's scaled copy, because the photodiode's 10 pF and the switch resistance do not scale and OpampA's in-place crossover is relatively higher there. The 1 MHz parts of Cf and C_IN were trimmed up on their own (C_IN by two more units), which puts both ranges within 0.3 % of 3.86 and 0.965 MHz at typical (3.862 and 0.967 MHz, signoff run of 2026-12-22, schematic).

## Trim driver that stopped the operating point at slow_cold
The first trim driver made each unit's park gate and series gate wait for each other through a cross-coupled pair of NOR gates. At slow_cold in the 4 MHz range the operating point then failed in gmin and source stepping, ngspice fell back to a transient operating point, and the ac run gave 61.7 dBOhm and a 0.38 MHz bandwidth (ac bench, slow_cold, 2026-12-23, schematic). Only the park path now waits for the buffered series line. The series path has no feedback, and on the way in the small park lines fall well before the large series lines rise. With that change the same run gave 80.8 dBOhm and 4.27 MHz.

## Trim search that accepted a dead circuit
The first trim search took the first -3 dB point it found. On an unpowered TIA the passive path through Rf into the ADC capacitor still showed 81.6 dBOhm at 100 kHz and a roll-off at 164 kHz, and the search picked code 0 (tests/cases/search_unpowered.sp, 2026-12-23). The search now accepts a -3 dB point only with a passband within 6 dB of 80 dBOhm and within a factor of two of the nominal bandwidth, and stops the run otherwise, as a production test would reject the die.

## ngspice comparisons read as redirections
A `let` line with `>` or `<` in a control block is cut at the sign and its tail taken as a file name, so the search's first validity test always came out true. Comparisons in `let` now use `gt` and `lt`.

## OpampA and the outer loop short of margin in the 1 MHz range
With the trim in place, the fast_cold die picked code 11 in the 1 MHz range, and OpampA had 43.8 deg and the outer loop 36.7 deg there, while the 4 MHz range kept 62 deg or more (stability bench, fast_cold, 2026-12-23, schematic). The read-out now prints each loop's crossover and each op-amp's gain-bandwidth in place, which showed two lags near OpampA's 13.2 MHz crossover. OpampA's output stage gave about 1 mS into the 24 pF that Cf, C3 and the ADC put on its output in the 1 MHz range, so its output pole sat under the crossover, and OpampB's switched Miller part, equal to its fixed part, held OpampB's own loop to 26.6 MHz (77 MHz of GBW), only twice OpampA's crossover. The outer loop crosses close to OpampA's GBW, because with the loop opened at C_IN the TIA's closed-loop pole lies far below, so it carries both lags.

A 0.04 pF switched part in OpampB alone gave 52.9 and 43.0 deg at code 11. Half as much again output current in OpampA then gave 75 and 64 deg at code 15, but the lower output resistance moved its 4 MHz nulling zero far under the output pole, and OpampA's crossover in the 4 MHz range rose from 54 to 92 MHz, where OpampB fell to 33 deg. We changed three things. OpampA's output stage now runs 200 uA per side, its 4 MHz Miller part is 9.1 pF with 1.34 kOhm and its 1 MHz branch has 1.69 kOhm, and OpampB's switched Miller part is 0.6 pF. Without the larger Miller capacitor the new output stage raised the bandwidth at 27 C by about 5 % and pushed the fast_cold die to code 14 in the 4 MHz range. With it, the bandwidth at 27 C is within 1 % of where it was. The worst margins are now 53.4 deg (outer loop, fast_cold, code 15, 1 MHz) and 57.7 deg (OpampB, slow_cold, 4 MHz) (stability bench runs of 2026-12-23 with the schematic OpampB, before the later R1 and nulling-resistor changes; the run of commit 81ccb84 on the extracted OpampB is in the README).

In the 4 MHz range OpampB's GBW over 1 + k at the top code is still only 1.3 to 1.4 times OpampA's crossover in place. In the same runs, a 1.7 pF fixed Miller part in OpampB raised its GBW from 148 to 212 MHz but its loop crossover only from 105 to 111 MHz, and its margin fell to 46 deg, because its output pole with C_IN behind the photodiode sets that crossover. Meeting the rule there would need more output current in OpampB.

## Biquad oscillation after an overload pulse
The start-up run on the extracted OpampB never settled in the 4 MHz range at typical, and a 300 pC input pulse (1 mA for 300 ns) put both the schematic and the extracted circuit into a rail-to-rail oscillation at about 6.4 MHz on the biquad outputs that was still there 13 us later (kick runs of 2026-12-23, typical, code 6, 1.83 V peak to peak on the output); 30 pC (100 uA for 300 ns) did the same in a run that started from rest, though in the overload bench, where it comes first, it died away in 0.65 us. A small kick died away, so the loop had no right-half-plane pole. The stability bench showed why: the outer loop's gain is 19 dB where its phase turns through 180 deg near the notch, so the loop is conditionally stable, and once OpampA saturates its gain falls into the range where the nearly undamped biquad sustains the oscillation through C_IN. Diode-connected PMOS clamps across C1, across C2 or both, and twice the output current in OpampC, still oscillated (1.3, 1.7, 1.2 and 1.0 V peak to peak). Lowering R1 from 17.4 to 13 kOhm in the 4 MHz range let every locked corner recover within 2.4 us of the large pulse (overload bench, 2026-12-23, extracted OpampB); 14.8 kOhm still recovered in 2.6 us, 17.4 kOhm did not. The 1 MHz range keeps 17.4 kOhm through a series part that an NMOS shorts in the 4 MHz range, because 13 kOhm there left 39.7 dB of notch at slow_cold.

## Start-up oscillation at the hot crossing with fast passives
With R1 = 13 kOhm, `make crossings` ran the start-up bench at ss transistors, bcs passives, 1.08 V and 85 C, and the 4 MHz range ended in the same biquad oscillation (0.56 V peak per side on the biquad outputs 20 us after the ramp), and the notch there was only 38.4 dB deep (make crossings of 2026-12-23, commit 9b3d033). That crossing has the slowest op-amps against the highest notch frequency, so the op-amps' lag leaves the biquad the least damping. R1 of 11.3 and 10.7 kOhm both settled there (0.5 and 0.2 us) and recovered from the pulses (3.1 and 2.7 us). Lower R1 deepens that notch but makes it shallower at the cold corners (ff with wcs passives at 1.32 V and -20 C, 41.5 dB at 10.2 kOhm and 39.6 dB at 9.2 kOhm), so R1 is 10.7 kOhm, where the two meet near 42 dB (ac runs of 2026-12-23 on each R1). Both crossings are now the corners of signoff/tia_crossing.toml, which CI runs.

## Passband peaking at the slow corners
At slow_hot in the 4 MHz range the slow die's search picked code 1, and the response rose from 80.92 dBOhm at 100 kHz to 82.07 dBOhm near 2 MHz, 1.15 dB of peaking and above the gain window's 81.5 dBOhm edge, which the gain rows never see because they read 100 kHz (slow_cold 1.10 dB; ac bench, commit 7afbb67, extracted OpampB). Cf was 1.55 pF, 0.43 of 1/(Rf D w0), so OpampA's finite GBW made more than half of the A(s) pole. That part falls furthest on the slow die, and the trim, which only lowers C_IN to bring the bandwidth back, leaves the response's shape wrong. The macro-model gave the same 1.45 dB with every GBW at 0.7.

Cf is now 2.27 pF (0.63 of its ideal value) and OpampA's 4 MHz Miller capacitor 7.9 pF instead of 9.1 pF, which raised its GBW in place from 39 to 45 MHz at typical while its crossover moved only from 35.3 to 36.8 MHz. The 1 MHz totals of Cf (7.8 pF) and of the Miller capacitor (33.6 pF) are unchanged. The worst peaking is now 0.26 dB (slow_hot, 4 MHz) and the typical search still picks codes 6 and 7. The first try, with 7.5 pF and a nulling resistor scaled up to 1.63 kOhm, flattened the passband to 0.14 dB but took OpampA's crossover to 48 MHz and OpampB's margin to 48 deg at fast_cold, so the resistor stayed at 1.34 kOhm. OpampB's margin with the top code forced at fast_cold is the loop that this cost most (56.2 to 52.0 deg).

## Reset hold of tia_ctrl cut short by an early change
tia_ctrl's first cut cleared its reset flag in the first break clock after reset. A range or trim change that arrived while reset still held ready low then loaded the range's settle count, and ready rose 160 clocks after the change, before RESET_CLOCKS (256) had passed since the last state was applied. The logic testbench of commit 89c2f64 reported it as 3163 failures (`python3 rtl/tb/logic_bench.py --settling tests/cases/range_change_met.csv`), from both its model and its settle check. The flag is now cleared only when ready rises, so such a change starts the reset count again. The same commit sized the counter from RESET_CLOCKS and SETTLE_1M_CLOCKS alone, so a 4 MHz count longer than both would have wrapped. With SETTLE_4M_CLOCKS set to 600 and that width, the testbench of commit 4afdfae reported 4542 failures. The counter now takes the longest of the three counts.

## Icarus that runs only once in an ngspice process
The first function bench with tia_ctrl in the loop ran its operating point and then hung in the transient after "This VVP simulation has already run and can not be reused". Every analysis restarts a d_cosim instance, and Icarus's libvvp cannot be unloaded from the process (it holds unique C++ symbols), so only the first analysis gets a controller. The trim search's ac runs therefore drive the pins directly (benches/pins.inc), and the controller enters the netlist only after the search, through `.if (logic_pins == 1)`, `alterparam logic_pins = 1` and `reset`, for exactly one transient (benches/logic.inc). The range-change run puts all four changes into that one transient for the same reason.

## Time reversal between d_cosim and Icarus
With d_cosim's default output delay of 1 ns, a time step longer than that in which the controller changed an output was cut back by d_cosim after Icarus had already run to its end, and ngspice printed "time reversal ... in Icarus Shim VPI" (function bench, 1 MHz range, typical, once with a 20 ns max step and once with trtol raised back to 7 by `set xtrtol`, 2026-12-23). The controller's outputs now leave d_cosim 20 ns after the clock edge (logic_delay), and no bench that runs the controller takes a longer step, so no output ever cuts a step. With that delay the function bench runs at the plain benches' trtol of 7 instead of the 1 that ngspice sets for A devices, and at typical it reads the tone exactly as the bench without the controller did (80.1526 and 79.8723 dBOhm in the 4 MHz and 1 MHz ranges) in about two thirds of the time.

## Operating point with every switch open
In reset the controller holds sel1m, park1m and the trim pins low, so every switched bank floats. The operating point failed in gmin and source stepping and fell back to a transient one, which took about 25 s of the run (function bench, typical, 2026-12-23). The operating point is now solved with the pins in the state that the controller will apply, and the bridge takes over from the first time step, so the run still starts with every switch opening in reset. Reset now parks the 4 MHz state instead, and the function bench powers up from zero, where every pin starts at 0 V and the operating point is trivial.

## OpampB's own loop bench on an old biquad network
OpampB's sign-off bench (benches/opampb_loop.sp) still carried the biquad network of the first circuit: R1 as one 17.7 kOhm part in both ranges, C1 of 2.80 pF and a C_IN of 26.6 pF with no trim units. It was found in the model work, when the model's passives were read from the TIA netlist and compared. The move of the trim pin drivers into benches/pins.inc then stopped the deck on an undefined trim_code. The bench now has the TIA's network: R1 of 10.7 kOhm in the 4 MHz range through the NMOS on park1m, C1 of 2.71 pF plus 9.0 pF, and C_IN with its 1 MHz part and trim units at code 1, the lightest load that a search leaves in use. OpampB's margin there is 75.9 deg at worst (slow_cold, 1 MHz) against 77.1 deg on the old network (`signoff sim signoff/opampb.toml opampb_loop` at the four corners, on the tree of commit f582f18).

## Model bench's OpampA deck railed at slow_cold
In the whole `signoff run signoff/tia.toml` of commit 9071246 the model bench failed at slow_cold in the 1 MHz range: the operating point of OpampA's open-loop deck needed gmin and source stepping and ended with the output at a rail, and the bench stopped on a low-frequency gain that was not positive. The bench's runs on commit 9353d76, before the trim pin drivers moved into benches/pins.inc, had passed there. That file was inlined into the op-amp decks and brought the trim pins' sources and drivers, which no op-amp deck uses. With only the range pins in the op-amp decks, the bench gave 0.475 and 0.860 dB at slow_cold and 0.36 to 1.15 dB at the other corners (`signoff sim signoff/tia.toml model` at each corner, on the tree of commit 3b297c6). The deck's operating point stays sensitive at that corner; the bench stops, and never prints a figure, when it rails.

## Limit cycle with every control pin low
R1's short was driven by park1m, so with sel1m and park1m both low (tia_ctrl's reset and break clock, or a macro whose controller does not drive it yet) the 4 MHz capacitors had the 1 MHz damping of 17.4 kOhm. The overload bench with every pin dropped 0.5 us before the first pulse (reset_pins = 1) ran at ss transistors, bcs passives, 1.08 V and 85 C in the 4 MHz range (signoff/tia_crossing.toml, code 10, extracted OpampB, tree of commit 7afbb67 with the new bench parameter). The circuit stayed quiet until the 30 pC pulse, which left a 6.5 MHz limit cycle of 2.1 V peak to peak on OpampB's differential output and 0.51 V on the TIA output, still there at the end of the run, so both windows read 15 us. In the range's own pins the same run recovered in 2.93 us. The short now follows a local inverter of sel1m, and tia_ctrl resets to the parked 4 MHz state. The same runs then recovered in 2.14 us with every pin low and 2.16 us in the reset state, in both ranges.

## Park switches closing before the series switches at reset
With tia_ctrl resetting to park1m high, an asynchronous reset in the 1 MHz range drops sel1m and raises park1m together. tia_switch made its park gates from park1m alone, through two small inverters, while its series gate line carries up to 1 pF. In benches/reset_switch.sp (C_IN's and Cf's switch sizes, pins through 2 kOhm and 0.25 pF) the park gate line rose through vcm 1.0 ns (fast_cold) to 1.8 ns (slow_hot) before the series gate line fell through it, so both switches of a part conducted together. tia_switch now makes the park request from nor(inverted park1m, series gate line), as tia_trim does, followed by two inverters. With the NOR's stacked PMOS at 4 um the park line followed the series line by 60 ps at fast_cold, and skewing the NOR low (4 um NMOS on the series line, 2 um stacked PMOS) gave 107 ps at fast_cold and 295 ps at slow_cold. OpampB's layout draws its two Miller switches, so it carries the new devices too.

## park1m's reset value and the flow's structure check
Resetting park1m high needs a flop with an asynchronous set, which the kit's library has only as a scan flop, so synthesis put an inverter after a reset flop. flow/structure.tcl, which requires every output to come from a flop through buffers alone, reported "park1m reaches gate/Y, not flop/Q" (make flow, NUM_CORES = 2). An inverter after one flop is as free of glitches as a buffer, so the check now follows outputs through inverters as well as buffers. A gate with two inputs still fails it.

## OpampB's replica sink under 40 mV at slow_cold
OpampB's PMOS-side class-AB replica stacked the output PMOS replica and the floating PMOS replica over a current sink. The sink's drain is the floating PMOS gate, vgfp, and the main path fixes that voltage at VDD less the output PMOS's Vsg and the floating PMOS's Vsg, about 0.04 V at ss, 1.08 V, -20 C once the quiescent current tracks. No sizing of the replica moves it. A sink at 2.5 uA a unit with L = 2 um still lost 20 % of its current in the knee, and the quiescent current at slow_cold came out 0.55 of typical (operating-point runs of OpampB alone, schematic, uncommitted variants on commit 7afbb67). The string is now regulated: a pass NMOS sits under the replica, and a loop sets its gate so that a quarter copy of the floating PMOS replica carries 10 uA. The pass device runs in triode at the slow corners by design, and the current-defining devices stay saturated.

## OpampB margin lost to a denser floating pair and longer output devices
Moving the floating pair to a 60/20 uA split with a 30/0.5 floating NMOS (to lower vgfn) cut OpampB's in-place margin at ff_wcs_cold in the 4 MHz range from 59.3 to 52.0 deg, and output devices at L = 0.2 and 0.5 um (for headroom) cut it to 51.2 deg (stability bench, schematic, uncommitted variants on commit 7afbb67). The split is back to 40/40 uA with a 20/0.5 floating NMOS and an 80/0.5 floating PMOS, and the output devices keep their lengths with 60 units a side. Better tracking also lowers the quiescent current at the fast corners, where the old design ran 1.44 times typical, so 60 units bring the typical current to 0.7 mA to keep the margin there.

## CMFB balance and margin in the wider CMFB parts
A 40/0.5 CMFB pair (for its tail's headroom) took 6 deg of OpampB's CMFB margin at ss_bcs_hot in the 1 MHz range (59.8 to 53.7 deg, stability bench, schematic); 30/0.5 is used. A wider CMFB sink (48/0.5 with a 6/0.5 diode, same ratio) put OpampB's output common mode 15 mV low at slow_cold because the diode and the sink no longer matched, so the sink stays 32/0.5. A CMFB tail at half density from its own diode came out 28 % high because the NMOS feeding that diode sits 0.4 V higher than the reference diode. The CMFB bypass capacitors then went from 0.2 to 0.38 pF, which gave back 1.6 deg at fast_cold and 2.8 deg at ss_bcs_hot in the 1 MHz range (53.4 and 51.7 deg, stability bench, extracted OpampB, commit c21c0ed).

## Start-up and power-up benches that began charged
The start-up bench gave each ramped source its steady DC value as well, for the trim search, and ngspice solves the transient's operating point at those DC values. Its ramp therefore began from a fully powered circuit whose supply dropped to 0 V at the first step, not from a discharged one, and the function bench's power-up did the same. Both transients now start with `uic`, so every node starts at 0 V and the supply and reference ramp from there. Start-up still settled before the end of the ramp at typical, slow_cold and fast_cold in both ranges (`signoff sim signoff/tia.toml startup`, tree of commit 3daf366), and the function bench read 81.11 dBOhm at slow_hot in the 4 MHz range as before.

## Reset-state overload window closed by the next pulse
The first reset-state sequence ended each pulse's read-out window at the next pulse. The pin change into tia_ctrl's reset state, half a microsecond before that pulse, kicked the outputs out of their windows for a moment, so a recovery of 1.4 us read 10.5 us at slow_hot in the 4 MHz range. Each window now ends at the time the deck gives, the pin change where there is one.

## Reset-state overload runs that cost more than the whole row
With R1's short on park1m (the planted fault), each reset-state run at typical holds a 6.5 MHz rail-to-rail limit cycle until the reset state shorts R1 again, and the first sequence, with a 30 pC and a 300 pC pulse with every pin low, took 450 to 930 s a run on two cores, against about 80 s without the fault. The sequence now has one 300 pC pulse in each state, with steps of up to 25 ns, which the limit cycle's 150 ns period allows. The fault is still caught at typical in both ranges (10.49 us, the whole window, tree of commit c4040a8 with the patch). An earlier order, the reset state first and every pin low last, did not catch it at slow_hot (8.07 us). Even so, a fault reruns its row at every corner of its configuration, on the few cores that signoff gives each fault, and the fault's runs in signoff/tia.toml took about 300 s each at typical and slow_cold, longer than the rest of the faults together. The fault is therefore planted on the same row at the crossings (crossing_overload_recovery_reset in signoff/tia_crossing.toml), where it is caught at ss transistors, bcs passives and 85 C (10.49 us, 4 MHz range; ff_wcs_cold recovered in 1.35 us) and where its runs overlap the main configuration's. Since the reset-state rows enter their states once a corner, from the 1 MHz range, the fault is caught there (10.49 us at ss_bcs_hot, `signoff sim signoff/tia_crossing.toml overload` on a patched copy of the tree of commit 48670f2).

## False operating point in the model bench
Every block deck of the model bench solved its operating point from nothing, once for each of its op, ac and noise analyses. In the CI run of tree 3b408b8 (a clean clone, `.ci/run`), OpampC's deck at slow_cold in the 4 MHz range spent 483 s there: for the op and the noise analysis, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point, while the ac analysis found its point by dynamic gmin stepping. The point of the noise analysis was false. OpampC's input noise density read 196 nV/rtHz against 7.8 nV/rtHz at the other corners, and the model's noise came out 264.5 nA against 22.4 nA. No row reads the model's noise, so nothing failed, and the planted fault on model_agreement ran the same deck again for another 8 minutes at the end of CI. Each block deck now starts from node sets taken from a settling transient of its own circuit (the document Model of the TIA, section Where the figures come from), and a log that shows any stepping or a transient operating point fails the bench. The same corner then gave 22.4 nA, OpampC at 7.8 nV/rtHz, and every other figure of the bench within 0.0002 dB or 0.001 of its old value at all eight corners and ranges, in 38 to 62 s a run.

## KLU and the TIA's operating point
KLU runs the TIA's decks about a fifth faster than Sparse, and single runs at slow_cold, slow_hot and fast_cold gave the same figures to the last printed digit. In the whole CI run of commit 48670f2, which used KLU with noopiter, dynamic and true gmin stepping and source stepping failed in eight runs (slow_cold samples 10 and 14 in the 4 MHz range, and typical in the 1 MHz range), and ngspice fell back to a transient operating point. In four runs that failed too. In the function bench at typical it gave a point at which the trim search found no valid -3 dB point, a false one, and in three runs it gave the right one (the ac bench there read the figures of the Sparse run). Four rows had no value. With at most 15 iterations a gmin step as well, the CI run of commit 9d7ca92 failed once more, in the stability bench at slow_cold in the 1 MHz range, whose transient operating point ran for 16 minutes until it was stopped. Sparse converged in every one of those cases, so the decks stay on Sparse with noopiter and 15 iterations a gmin step, which keeps most of the gain.

## MIM capacitors larger than the kit's cell
OpampA's Miller units (9.13 pF), the 1 MHz parts of C1 and C2 (8.96 pF) and C3's 1 MHz part (8.39 pF) were netlisted as single cap_cmim devices, while the kit's cap_cmim cell draws 8 pF at most, so the netlist could not be laid out as written. Only the C_IN banks carried their bottom-plate load, so about 53 pF of plates on the outputs had none. Each of these parts is now split into equal units of 8 pF or less (OpampA's 1 MHz Miller branch into four 6.43 pF units, C1, C2 and C3's 1 MHz parts into two units each), and every driven plate has its bottom-plate wire load of about 0.5 %.

## Miller switch with too little gate drive
The NMOS in OpampA's 1 MHz Miller branch sat at the output common mode with the supply on its gate, which left 66 mV of overdrive at slow_cold and 581 Ohm in series with the 1.69 kOhm nulling resistor, so the zero moved over the corners. A PMOS in parallel, driven by a local inverter of sel1m, now carries the branch where the NMOS is weak.

## Range change recorded without signal
The first range-change record ran with no input current and showed 0 to 0.195 us of settling, so every settle count of four clocks or more passed and the record said nothing about the counts. The run now carries the function bench's tone and blocker, and its read-out takes each output less its steady response at both frequencies.

## Output NMOS beyond the substrate ties' reach
OpampB's output NMOS, 60 fingers and 47 um each, were each drawn as one PCell between two substrate ties, so the middle 9.5 um of each lay more than 20 um from a tie, against the kit's rule LU.b. The kit's DRC deck flags only an active shape with no part within reach, so DRC passed. The layout generator now draws each transistor in the fewest equal sections, with a tie between them, that keep every corner of each within the rule's reach of the ties in its row; the output NMOS are two sections of 30 fingers.
