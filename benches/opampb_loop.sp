* opampb_loop: OpampB differential loop gain in its biquad network and C_IN load, by double injection
.include circuits/tia_switch.sp
.include benches/source_load.inc
.include benches/supplies.inc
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

* C1 and R1 in feedback
xc1a y1 b1 cap_cmim w=43.15u l=43.15u
xc1b y2 b2 cap_cmim w=43.15u l=43.15u
xc1s1 y1 c1a1 c1b1 b1 vcm sel1m park1m vdd 0 tia_switch wser=50u lser=0.25u wtgn=60u wtgp=20u ltg=0.3u wpark=2u lpark=0.5u
xc1s2 y2 c1a2 c1b2 b2 vcm sel1m park1m vdd 0 tia_switch wser=50u lser=0.25u wtgn=60u wtgp=20u ltg=0.3u wpark=2u lpark=0.5u
xc1c1 c1a1 c1b1 cap_cmim w=74.78u l=74.78u
xc1c2 c1a2 c1b2 cap_cmim w=74.78u l=74.78u
xr1a y1 b1 0 rppd w=0.5u l=34u
xr1b y2 b2 0 rppd w=0.5u l=34u

* C3, R4 and R2 at the summing nodes
xc3a y1 outp cap_cmim w=43.15u l=43.15u
xc3b y2 outn cap_cmim w=43.15u l=43.15u
xc3s1 y1 c3a1 c3b1 outp vcm sel1m park1m vdd 0 tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xc3s2 y2 c3a2 c3b2 outn vcm sel1m park1m vdd 0 tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xc3c1 c3a1 c3b1 cap_cmim w=74.78u l=74.78u
xc3c2 c3a2 c3b2 cap_cmim w=74.78u l=74.78u
xr4a y1 outp 0 rppd w=1u l=77.57u
xr4b y2 outn 0 rppd w=1u l=77.57u
xr2a y1 c2 0 rppd w=1u l=16.5u
xr2b y2 c1 0 rppd w=1u l=16.5u

* R3 to OpampC
xr3a z1 b1 0 rppd w=1u l=16.5u
xr3b z2 b2 0 rppd w=1u l=16.5u

* C_IN, crossed: b2 drives the iinn side, b1 the iinp side
xcin1a iinn b2 cap_cmim w=69.04u l=69.04u
xcin1b iinn b2 cap_cmim w=69.04u l=69.04u
xcin1c iinn b2 cap_cmim w=69.04u l=69.04u
xcin1d iinn b2 cap_cmim w=69.04u l=69.04u
xcin1e iinn b2 cap_cmim w=69.04u l=69.04u
xcin2a iinp b1 cap_cmim w=69.04u l=69.04u
xcin2b iinp b1 cap_cmim w=69.04u l=69.04u
xcin2c iinp b1 cap_cmim w=69.04u l=69.04u
xcin2d iinp b1 cap_cmim w=69.04u l=69.04u
xcin2e iinp b1 cap_cmim w=69.04u l=69.04u
xcins1 iinn cina1 cinb1 b2 vcm sel1m park1m vdd 0 tia_switch wser=110u lser=0.25u wtgn=120u wtgp=30u ltg=0.3u wpark=4u lpark=0.5u
xcins2 iinp cina2 cinb2 b1 vcm sel1m park1m vdd 0 tia_switch wser=110u lser=0.25u wtgn=120u wtgp=30u ltg=0.3u wpark=4u lpark=0.5u
xcs1a cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1b cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1c cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1d cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1e cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1f cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1g cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1h cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1i cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1j cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1k cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1l cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1m cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1n cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1o cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1p cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs1q cina1 cinb1 cap_cmim w=69.04u l=69.04u
xcs2a cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2b cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2c cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2d cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2e cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2f cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2g cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2h cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2i cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2j cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2k cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2l cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2m cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2n cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2o cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2p cina2 cinb2 cap_cmim w=69.04u l=69.04u
xcs2q cina2 cinb2 cap_cmim w=69.04u l=69.04u

* far end of C_IN: Rf // Cf to the TIA outputs, the photodiode from source_load.inc
xrf1 iinn outp 0 rppd w=2u l=77.12u
xrf2 iinp outn 0 rppd w=2u l=77.12u
xcf1 iinn outp cap_cmim w=32.1u l=32.1u
xcf2 iinp outn cap_cmim w=32.1u l=32.1u
xcfs1 iinn cfa1 cfb1 outp vcm sel1m park1m vdd 0 tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xcfs2 iinp cfa2 cfb2 outn vcm sel1m park1m vdd 0 tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xcfc1 cfa1 cfb1 cap_cmim w=64.5u l=64.5u
xcfc2 cfa2 cfb2 cap_cmim w=64.5u l=64.5u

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
