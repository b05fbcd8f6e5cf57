* opampb_loop: OpampB differential loop gain in its biquad network and C_IN load, by double injection
.include circuits/tia.sp
.include circuits/tia_switch.sp
.include circuits/tia_trim.sp
.include benches/source_load.inc
.include benches/supplies.inc
.param trim_code = 1
.include benches/pins.inc

* OpampB, broken at its outputs: drive_b1/2 drive, b1/b2 carry the load and the CMFB sense
xopb y2 y1 drive_b1 drive_b2 b1 b2 vcm ibb sel1m park1m vdd 0 opampb
vtb1 b1 drive_b1 dc 0 ac 0
itb1 0 b1 dc 0 ac 0
vtb2 b2 drive_b2 dc 0 ac 0
itb2 0 b2 dc 0 ac 0

* bias: tia_bias's 1:1 copy of iref, vcm at 0.4 vdd
viref iref 0 dc 0
fibb ibb 0 viref 1
vvcm vcm 0 {0.4 * vdd}

* OpampA (outp, outn) and OpampC (outputs c1, c2, summing nodes z1, z2) are closed
* loops around OpampB, so each of those nodes is a 10 Ohm source at vcm here.
rlowa1 outp vcm 10
rlowa2 outn vcm 10
rlowc1 c1 vcm 10
rlowc2 c2 vcm 10
rlowz1 z1 vcm 10
rlowz2 z2 vcm 10

* The TIA's own network around OpampB, with C_IN crossed as in the TIA (k1 on
* b2, k2 on b1), at code 1, the lightest load that a trim search leaves in use
xnet iinp iinn outp outn y1 y2 b1 b2 z1 z2 c1 c2 b2 b1 vcm sel1m park1m trim0 trim1 trim2 trim3 vdd 0 tia_network

.control
set wr_singlescale
set wr_vecnames

* voltage run, then current run, each injecting 1 per side in antiphase
alter @vtb1[acmag] = 1
alter @vtb2[acmag] = 1
alter @vtb2[acphase] = 180
ac dec 40 10k 2g
let vb = v(b1) - v(b2)
let vb_re = real(vb)
let vb_im = imag(vb)
wrdata loop_b_diff_voltage.txt vb_re vb_im
alter @vtb1[acmag] = 0
alter @vtb2[acmag] = 0
alter @vtb2[acphase] = 0

alter @itb1[acmag] = 1
alter @itb2[acmag] = 1
alter @itb2[acphase] = 180
ac dec 40 10k 2g
let ia = i(vtb1) - i(vtb2)
let ia_re = real(ia)
let ia_im = imag(ia)
wrdata loop_b_diff_current.txt ia_re ia_im
.endc
.end
