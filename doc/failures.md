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
