* opampb_loop: OpampB differential loop gain in its biquad network and C_IN load, by double injection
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

* C1 and R1 in feedback, as in the TIA: R1 10.7 kOhm in the 4 MHz range, its
* 6.7 kOhm series part shorted by the NMOS on the inverse of sel1m
xc1a y1 b1 cap_cmim w=42.45u l=42.45u
xc1b y2 b2 cap_cmim w=42.45u l=42.45u
xc1s1 y1 c1a1 c1b1 b1 vcm sel1m park1m vdd 0 tia_switch wser=50u lser=0.25u wtgn=60u wtgp=20u ltg=0.3u wpark=2u lpark=0.5u
xc1s2 y2 c1a2 c1b2 b2 vcm sel1m park1m vdd 0 tia_switch wser=50u lser=0.25u wtgn=60u wtgp=20u ltg=0.3u wpark=2u lpark=0.5u
xc1c1 c1a1 c1b1 cap_cmim w=77.3u l=77.3u
xc1c2 c1a2 c1b2 cap_cmim w=77.3u l=77.3u
xr1a r1m1 b1 0 rppd w=0.5u l=21u
xr1b r1m2 b2 0 rppd w=0.5u l=21u
xr1a1 y1 r1m1 0 rppd w=0.5u l=13u
xr1b1 y2 r1m2 0 rppd w=0.5u l=13u
xr1s1 y1 r1short r1m1 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xr1s2 y2 r1short r1m2 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xr1i1 r1short sel1m 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr1i2 r1short sel1m vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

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

* C_IN, crossed: b2 drives the iinn side, b1 the iinp side. The fixed part,
* the 1 MHz part and the trim units are those of the TIA, at code 1, the
* lightest load that a trim search leaves in use.
xcin1a iinn b2 cap_cmim w=67.16u l=67.16u
xcin1b iinn b2 cap_cmim w=67.16u l=67.16u
xcin1c iinn b2 cap_cmim w=67.16u l=67.16u
xcin2a iinp b1 cap_cmim w=67.16u l=67.16u
xcin2b iinp b1 cap_cmim w=67.16u l=67.16u
xcin2c iinp b1 cap_cmim w=67.16u l=67.16u
xcins1 iinn cina1 cinb1 b2 vcm sel1m park1m vdd 0 tia_switch wser=110u lser=0.25u wtgn=120u wtgp=30u ltg=0.3u wpark=4u lpark=0.5u
xcins2 iinp cina2 cinb2 b1 vcm sel1m park1m vdd 0 tia_switch wser=110u lser=0.25u wtgn=120u wtgp=30u ltg=0.3u wpark=4u lpark=0.5u
xcs1a cina1 cinb1 cap_cmim w=67.82u l=67.82u
xcs1b cina1 cinb1 cap_cmim w=67.82u l=67.82u
xcs1c cina1 cinb1 cap_cmim w=67.82u l=67.82u
xcs1d cina1 cinb1 cap_cmim w=67.82u l=67.82u
xcs1e cina1 cinb1 cap_cmim w=67.82u l=67.82u
xcs1f cina1 cinb1 cap_cmim w=67.82u l=67.82u
xcs1g cina1 cinb1 cap_cmim w=67.82u l=67.82u
xcs1h cina1 cinb1 cap_cmim w=67.82u l=67.82u
xcs1i cina1 cinb1 cap_cmim w=67.82u l=67.82u
xcs1j cina1 cinb1 cap_cmim w=67.82u l=67.82u
xcs2a cina2 cinb2 cap_cmim w=67.82u l=67.82u
xcs2b cina2 cinb2 cap_cmim w=67.82u l=67.82u
xcs2c cina2 cinb2 cap_cmim w=67.82u l=67.82u
xcs2d cina2 cinb2 cap_cmim w=67.82u l=67.82u
xcs2e cina2 cinb2 cap_cmim w=67.82u l=67.82u
xcs2f cina2 cinb2 cap_cmim w=67.82u l=67.82u
xcs2g cina2 cinb2 cap_cmim w=67.82u l=67.82u
xcs2h cina2 cinb2 cap_cmim w=67.82u l=67.82u
xcs2i cina2 cinb2 cap_cmim w=67.82u l=67.82u
xcs2j cina2 cinb2 cap_cmim w=67.82u l=67.82u
xtm0 iinn tm0a1 tm0b1 b2 iinp tm0a2 tm0b2 b1 vcm trim0 vdd vdd 0 tia_trim wser=14u wtgn=14u wtgp=4u
xtm1 iinn tm1a1 tm1b1 b2 iinp tm1a2 tm1b2 b1 vcm trim1 vdd vdd 0 tia_trim wser=28u wtgn=28u wtgp=7u
xtm2 iinn tm2a1 tm2b1 b2 iinp tm2a2 tm2b2 b1 vcm trim2 vdd vdd 0 tia_trim wser=56u wtgn=56u wtgp=14u
xtm3 iinn tm3a1 tm3b1 b2 iinp tm3a2 tm3b2 b1 vcm trim3 vdd vdd 0 tia_trim wser=110u wtgn=110u wtgp=28u
xtm0c1 tm0a1 tm0b1 cap_cmim w=35.21u l=35.21u
xtm0c2 tm0a2 tm0b2 cap_cmim w=35.21u l=35.21u
xtm1c1a tm1a1 tm1b1 cap_cmim w=35.21u l=35.21u
xtm1c1b tm1a1 tm1b1 cap_cmim w=35.21u l=35.21u
xtm1c2a tm1a2 tm1b2 cap_cmim w=35.21u l=35.21u
xtm1c2b tm1a2 tm1b2 cap_cmim w=35.21u l=35.21u
xtm2c1a tm2a1 tm2b1 cap_cmim w=35.21u l=35.21u
xtm2c1b tm2a1 tm2b1 cap_cmim w=35.21u l=35.21u
xtm2c1c tm2a1 tm2b1 cap_cmim w=35.21u l=35.21u
xtm2c1d tm2a1 tm2b1 cap_cmim w=35.21u l=35.21u
xtm2c2a tm2a2 tm2b2 cap_cmim w=35.21u l=35.21u
xtm2c2b tm2a2 tm2b2 cap_cmim w=35.21u l=35.21u
xtm2c2c tm2a2 tm2b2 cap_cmim w=35.21u l=35.21u
xtm2c2d tm2a2 tm2b2 cap_cmim w=35.21u l=35.21u
xtm3c1a tm3a1 tm3b1 cap_cmim w=35.21u l=35.21u
xtm3c1b tm3a1 tm3b1 cap_cmim w=35.21u l=35.21u
xtm3c1c tm3a1 tm3b1 cap_cmim w=35.21u l=35.21u
xtm3c1d tm3a1 tm3b1 cap_cmim w=35.21u l=35.21u
xtm3c1e tm3a1 tm3b1 cap_cmim w=35.21u l=35.21u
xtm3c1f tm3a1 tm3b1 cap_cmim w=35.21u l=35.21u
xtm3c1g tm3a1 tm3b1 cap_cmim w=35.21u l=35.21u
xtm3c1h tm3a1 tm3b1 cap_cmim w=35.21u l=35.21u
xtm3c2a tm3a2 tm3b2 cap_cmim w=35.21u l=35.21u
xtm3c2b tm3a2 tm3b2 cap_cmim w=35.21u l=35.21u
xtm3c2c tm3a2 tm3b2 cap_cmim w=35.21u l=35.21u
xtm3c2d tm3a2 tm3b2 cap_cmim w=35.21u l=35.21u
xtm3c2e tm3a2 tm3b2 cap_cmim w=35.21u l=35.21u
xtm3c2f tm3a2 tm3b2 cap_cmim w=35.21u l=35.21u
xtm3c2g tm3a2 tm3b2 cap_cmim w=35.21u l=35.21u
xtm3c2h tm3a2 tm3b2 cap_cmim w=35.21u l=35.21u
xto0 iinn to0a1 to0b1 b2 iinp to0a2 to0b2 b1 vcm trim0 sel1m vdd 0 tia_trim wser=8u wtgn=8u wtgp=2u
xto1 iinn to1a1 to1b1 b2 iinp to1a2 to1b2 b1 vcm trim1 sel1m vdd 0 tia_trim wser=16u wtgn=16u wtgp=4u
xto2 iinn to2a1 to2b1 b2 iinp to2a2 to2b2 b1 vcm trim2 sel1m vdd 0 tia_trim wser=32u wtgn=32u wtgp=8u
xto3 iinn to3a1 to3b1 b2 iinp to3a2 to3b2 b1 vcm trim3 sel1m vdd 0 tia_trim wser=64u wtgn=64u wtgp=16u
xto0c1 to0a1 to0b1 cap_cmim w=64.96u l=64.96u
xto0c2 to0a2 to0b2 cap_cmim w=64.96u l=64.96u
xto1c1a to1a1 to1b1 cap_cmim w=64.96u l=64.96u
xto1c1b to1a1 to1b1 cap_cmim w=64.96u l=64.96u
xto1c2a to1a2 to1b2 cap_cmim w=64.96u l=64.96u
xto1c2b to1a2 to1b2 cap_cmim w=64.96u l=64.96u
xto2c1a to2a1 to2b1 cap_cmim w=64.96u l=64.96u
xto2c1b to2a1 to2b1 cap_cmim w=64.96u l=64.96u
xto2c1c to2a1 to2b1 cap_cmim w=64.96u l=64.96u
xto2c1d to2a1 to2b1 cap_cmim w=64.96u l=64.96u
xto2c2a to2a2 to2b2 cap_cmim w=64.96u l=64.96u
xto2c2b to2a2 to2b2 cap_cmim w=64.96u l=64.96u
xto2c2c to2a2 to2b2 cap_cmim w=64.96u l=64.96u
xto2c2d to2a2 to2b2 cap_cmim w=64.96u l=64.96u
xto3c1a to3a1 to3b1 cap_cmim w=64.96u l=64.96u
xto3c1b to3a1 to3b1 cap_cmim w=64.96u l=64.96u
xto3c1c to3a1 to3b1 cap_cmim w=64.96u l=64.96u
xto3c1d to3a1 to3b1 cap_cmim w=64.96u l=64.96u
xto3c1e to3a1 to3b1 cap_cmim w=64.96u l=64.96u
xto3c1f to3a1 to3b1 cap_cmim w=64.96u l=64.96u
xto3c1g to3a1 to3b1 cap_cmim w=64.96u l=64.96u
xto3c1h to3a1 to3b1 cap_cmim w=64.96u l=64.96u
xto3c2a to3a2 to3b2 cap_cmim w=64.96u l=64.96u
xto3c2b to3a2 to3b2 cap_cmim w=64.96u l=64.96u
xto3c2c to3a2 to3b2 cap_cmim w=64.96u l=64.96u
xto3c2d to3a2 to3b2 cap_cmim w=64.96u l=64.96u
xto3c2e to3a2 to3b2 cap_cmim w=64.96u l=64.96u
xto3c2f to3a2 to3b2 cap_cmim w=64.96u l=64.96u
xto3c2g to3a2 to3b2 cap_cmim w=64.96u l=64.96u
xto3c2h to3a2 to3b2 cap_cmim w=64.96u l=64.96u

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
