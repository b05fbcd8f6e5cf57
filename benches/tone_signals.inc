* In-band tone at a quarter of the bandwidth and blocker at 3.5 times it
* Amplitudes are per side, so the differential current is twice each. The
* small reference tone is the compression bench's gain without compression.
.param tone_amp = 10u
.param tone_reference_amp = 1u
.param blocker_amp = 100u
.param ftone = {bw_nominal / 4}
.param fblock = {3.5 * bw_nominal}
.param tone_period = {1 / ftone}
