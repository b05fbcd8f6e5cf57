* Photodiode source and ADC load around the TIA
.param bw_nominal = {range_mhz * 1e6}

* photodiode: 10 pF per side, the signal source between the sides (ipd lines in each bench)
cpdp pdp 0 10p
cpdn pdn 0 10p
* demodulator switches, 100 Ohm each
xrdp pdp iinp 0 rppd w=2u l=0.5u
xrdn pdn iinn 0 rppd w=2u l=0.5u

* ADC sampling capacitors, 2 pF per side
xadcp outp 0 cap_cmim w=36.46u l=36.46u
xadcn outn 0 cap_cmim w=36.46u l=36.46u

* The whole TIA's operating point never converges by plain Newton from zero,
* so noopiter goes straight to dynamic gmin stepping. With at most 15
* iterations a gmin step (itl2, 50 by default) a stalled step is retried
* smaller at once: about 340 iterations an operating point instead of 900,
* and every row's values stayed the same to the last printed digit but for
* offsets (1e-6 mV) and compression (1e-7 dB) (CI runs of trees 3b408b8 and
* 6bbd344). KLU
* factored a fifth faster, but with it gmin and source stepping failed at
* slow_cold in the stability bench and in two mismatch samples, where Sparse
* converges.
.options method=gear reltol=1e-4 noopiter itl2=15
