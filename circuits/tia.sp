* tia: fully differential TIA with embedded third-order inverse Chebyshev feedback

* Half 1 runs iinn, x1 (OpampA inn), outp; half 2 runs iinp, x2, outn. A current
* into iinp raises outp, so v(outp) - v(outn) = +Rf (i(iinp) - i(iinn)) in band.
* The biquad output vb drives C_IN back into the TIA inputs crossed (b2 into x1),
* which makes the outer loop negative for differential signals.
*
* tia_core brings the loop-break points out as ports so that the stability
* testbench can put its probes in place. Each op-amp drives its outputs (aop,
* bop, cop ...) and the loads hang on the load side (outp, b1, c1 ...). k1 and
* k2 are the driven plates of the C_IN banks. tia joins every pair. Each
* op-amp senses its output common mode on the load side, so a common-mode
* break at its outputs opens the CMFB loop together with every outer path.
* tia_network holds every passive, switch and wire load, so that OpampB's own
* testbench loads it with the same network.

.subckt tia iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd vss
xcore iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd vss
+ outp outn b1 b2 b1 b2 c1 c2 c1 c2 b2 b1 tia_core
.ends tia

.subckt tia_core iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd vss
+ aop aon bop bon b1 b2 cop con c1 c2 k1 k2
* bias and common mode
xbias iref iba ibb ibc vcm vdd vss tia_bias
* op-amps: OpampA the TIA, OpampB the lossy integrator (summing nodes y1, y2),
* OpampC the integrator (summing nodes z1, z2)
xopa iinp iinn aop aon outp outn vcm iba sel1m park1m vdd vss opampa
xopb y2 y1 bop bon b1 b2 vcm ibb sel1m park1m vdd vss opampb
xopc z2 z1 cop con c1 c2 vcm ibc sel1m park1m vdd vss opampc

* passives, switches and wire loads
xnet iinp iinn outp outn y1 y2 b1 b2 z1 z2 c1 c2 k1 k2 vcm sel1m park1m trim0 trim1 trim2 trim3 vdd vss tia_network
.ends tia_core

.subckt tia_network iinp iinn outp outn y1 y2 b1 b2 z1 z2 c1 c2 k1 k2 vcm sel1m park1m trim0 trim1 trim2 trim3 vdd vss
* Rf 10 kOhm sets the 80 dBOhm passband; w = 2 um for matching
xrf1 iinn outp vss rppd w=2u l=77.12u
xrf2 iinp outn vss rppd w=2u l=77.12u
* Cf 2.27 pF fixed, 0.63 of 1/(Rf D w0): OpampA's finite GBW adds the rest of
* the A(s) pole and sets the 4 MHz bandwidth. With 0.43 (1.55 pF) the slow
* die's low GBW peaked the passband by 1.1 dB.
xcf1 iinn outp cap_cmim w=38.85u l=38.85u
xcf2 iinp outn cap_cmim w=38.85u l=38.85u
* Cf 1 MHz part, 5.53 pF, 7.8 pF in all
xcfs1 iinn cfa1 cfb1 outp vcm sel1m park1m vdd vss tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xcfs2 iinp cfa2 cfb2 outn vcm sel1m park1m vdd vss tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xcfc1 cfa1 cfb1 cap_cmim w=60.66u l=60.66u
xcfc2 cfa2 cfb2 cap_cmim w=60.66u l=60.66u

* C1 2.71 pF fixed, 9.0 pF more in the 1 MHz range as two units; with C2, R2 and R3 it
* places the biquad poles, the notch. Both parts centre the notch in its
* window (2.25 to 3.75 times the bandwidth) over the corners, the 1 MHz part
* 4 % lower than a scaled copy because its switches and wiring add lag there.
xc1a y1 b1 cap_cmim w=42.45u l=42.45u
xc1b y2 b2 cap_cmim w=42.45u l=42.45u
xc1s1 y1 c1a1 c1b1 b1 vcm sel1m park1m vdd vss tia_switch wser=50u lser=0.25u wtgn=60u wtgp=20u ltg=0.3u wpark=2u lpark=0.5u
xc1s2 y2 c1a2 c1b2 b2 vcm sel1m park1m vdd vss tia_switch wser=50u lser=0.25u wtgn=60u wtgp=20u ltg=0.3u wpark=2u lpark=0.5u
xc1c1a c1a1 c1b1 cap_cmim w=54.64u l=54.64u
xc1c1b c1a1 c1b1 cap_cmim w=54.64u l=54.64u
xc1c2a c1a2 c1b2 cap_cmim w=54.64u l=54.64u
xc1c2b c1a2 c1b2 cap_cmim w=54.64u l=54.64u
* R1, the biquad's damping: 10.7 kOhm in the 4 MHz range (a design Q near 2.5)
* and 17.4 kOhm in the 1 MHz range (Q near 4), which the finite-GBW Q
* enhancement of the two-integrator loop raises to a deep notch. The notch
* makes the outer loop conditionally stable: with 17.4 kOhm in the 4 MHz range
* a 300 pC input pulse left the biquad in a rail-to-rail oscillation (overload
* bench), and with 13 kOhm the start-up at ss transistors, bcs passives and
* 85 C still ended in one. 11.3 kOhm recovers there; 10.7 kOhm keeps that step
* of margin and balances the notch depth between the hot crossing with bcs
* passives (too little damping left) and the cold corners (too much). The
* 1 MHz range recovers with 17.4 kOhm and needs it for 40 dB of notch.
xr1a r1m1 b1 vss rppd w=0.5u l=21u
xr1b r1m2 b2 vss rppd w=0.5u l=21u
* 6.7 kOhm more in series on the virtual-ground side, shorted in the 4 MHz range
* by an NMOS whose ends both sit at the summing node's level: 0.2 kOhm on at
* typical, 0.5 to 0.7 kOhm at the slow corners (body effect at 0.43 V), which
* every run of the 4 MHz range carries as part of R1
xr1a1 y1 r1m1 vss rppd w=0.5u l=13u
xr1b1 y2 r1m2 vss rppd w=0.5u l=13u
xr1s1 y1 r1short r1m1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xr1s2 y2 r1short r1m2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* The short follows the 1 MHz capacitors, not the park pin, so that every
* state with them disconnected (4 MHz, reset, the break clock, pins not yet
* driven) has the 4 MHz damping. With sel1m and park1m both low, 17.4 kOhm
* on the 4 MHz capacitors held a limit cycle after an overload.
* minimum inverter, about 40 fF of gates
xr1i1 r1short sel1m vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr1i2 r1short sel1m vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* C3 2.80 pF feedforward from the TIA output, 8.4 pF more as two units
xc3a y1 outp cap_cmim w=43.15u l=43.15u
xc3b y2 outn cap_cmim w=43.15u l=43.15u
xc3s1 y1 c3a1 c3b1 outp vcm sel1m park1m vdd vss tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xc3s2 y2 c3a2 c3b2 outn vcm sel1m park1m vdd vss tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xc3c1a c3a1 c3b1 cap_cmim w=52.86u l=52.86u
xc3c1b c3a1 c3b1 cap_cmim w=52.86u l=52.86u
xc3c2a c3a2 c3b2 cap_cmim w=52.86u l=52.86u
xc3c2b c3a2 c3b2 cap_cmim w=52.86u l=52.86u
* R4 20 kOhm, the zeros' s term, refitted for finite GBW
xr4a y1 outp vss rppd w=1u l=77.57u
xr4b y2 outn vss rppd w=1u l=77.57u
* R2 4.31 kOhm from OpampC, crossed to close the biquad loop negative; 14 % under
* 1/(wp C) because the integrators' phase lag pulls the notch down
xr2a y1 c2 vss rppd w=1u l=16.5u
xr2b y2 c1 vss rppd w=1u l=16.5u

* C2 2.71 pF, 9.0 pF more in the 1 MHz range as two units, as C1
xc2a z1 c1 cap_cmim w=42.45u l=42.45u
xc2b z2 c2 cap_cmim w=42.45u l=42.45u
xc2s1 z1 c2a1 c2b1 c1 vcm sel1m park1m vdd vss tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xc2s2 z2 c2a2 c2b2 c2 vcm sel1m park1m vdd vss tia_switch wser=90u lser=0.25u wtgn=80u wtgp=180u ltg=0.3u wpark=2u lpark=0.5u
xc2c1a c2a1 c2b1 cap_cmim w=54.64u l=54.64u
xc2c1b c2a1 c2b1 cap_cmim w=54.64u l=54.64u
xc2c2a c2a2 c2b2 cap_cmim w=54.64u l=54.64u
xc2c2b c2a2 c2b2 cap_cmim w=54.64u l=54.64u
* R3 4.31 kOhm from OpampB
xr3a z1 b1 vss rppd w=1u l=16.5u
xr3b z2 b2 vss rppd w=1u l=16.5u
* R5 29.8 kOhm, the zeros' constant term
xr5a z1 outp vss rppd w=1u l=115.72u
xr5b z2 outn vss rppd w=1u l=115.72u

* C_IN banks: fixed part, 1 MHz part and trim units, both sides
xcin iinn iinp k1 k2 vcm sel1m park1m trim0 trim1 trim2 trim3 vdd vss tia_cin

* wire loads
xw1 iinn vss cparasitic c=40f
xw2 iinp vss cparasitic c=40f
xw3 outp vss cparasitic c=40f
xw4 outn vss cparasitic c=40f
xw5 y1 vss cparasitic c=20f
xw6 y2 vss cparasitic c=20f
xw7 b1 vss cparasitic c=30f
xw8 b2 vss cparasitic c=30f
xw9 z1 vss cparasitic c=20f
xw10 z2 vss cparasitic c=20f
xw11 c1 vss cparasitic c=20f
xw12 c2 vss cparasitic c=20f
* MIM bottom plates of Cf, C1, C2 and C3 to substrate, about 0.5 % of each
xw3cf outp vss cparasitic c=11f
xw4cf outn vss cparasitic c=11f
xw3c3 outp vss cparasitic c=14f
xw4c3 outn vss cparasitic c=14f
xw7c1 b1 vss cparasitic c=14f
xw8c1 b2 vss cparasitic c=14f
xw11c2 c1 vss cparasitic c=14f
xw12c2 c2 vss cparasitic c=14f
xw_cf_1 cfb1 vss cparasitic c=28f
xw_cf_2 cfb2 vss cparasitic c=28f
xw_c1_1 c1b1 vss cparasitic c=45f
xw_c1_2 c1b2 vss cparasitic c=45f
xw_c3_1 c3b1 vss cparasitic c=42f
xw_c3_2 c3b2 vss cparasitic c=42f
xw_c2_1 c2b1 vss cparasitic c=45f
xw_c2_2 c2b2 vss cparasitic c=45f
.ends tia_network


.subckt tia_cin iinn iinp k1 k2 vcm sel1m park1m trim0 trim1 trim2 trim3 vdd vss

* fixed part: 20.3 pF per side, 0.568 of the value that centres the first
* circuit, with the bottom plate on the driven side. It sits one trim step
* under its first value, so that the slow die picks code 2 or so and keeps a
* spare step below it.
xcin1 iinn k1 vss cmim_x3 size=67.16u
xcin2 iinp k2 vss cmim_x3 size=67.16u

* 1 MHz fixed part: ten 6.91 pF units per side, 89.4 pF with the part above,
* behind a low-resistance switch; one 1 MHz trim unit under its first value
xcins1 iinn cina1 cinb1 k1 vcm sel1m park1m vdd vss tia_switch wser=110u lser=0.25u wtgn=120u wtgp=30u ltg=0.3u wpark=4u lpark=0.5u
xcins2 iinp cina2 cinb2 k2 vcm sel1m park1m vdd vss tia_switch wser=110u lser=0.25u wtgn=120u wtgp=30u ltg=0.3u wpark=4u lpark=0.5u
xcs1 cina1 cinb1 vss cmim_x10 size=67.82u
xcs2 cina2 cinb2 vss cmim_x10 size=67.82u

* trim, 4 MHz units: binary weights of 1.865 pF (0.052 of the centred value),
* in use in both ranges. Code 1 gives 0.62 and code 14 gives 1.30 of the
* centred value, with a spare code at each end; one step moves the bandwidth
* by under 6 %. The switches are about 7 um per pF, four times the 1 MHz
* bank's, because the 4 MHz loop crosses over four times higher.
xtm0 iinn tm0a1 tm0b1 k1 iinp tm0a2 tm0b2 k2 vcm trim0 vdd vdd vss tia_trim wser=14u wtgn=14u wtgp=4u
xtm1 iinn tm1a1 tm1b1 k1 iinp tm1a2 tm1b2 k2 vcm trim1 vdd vdd vss tia_trim wser=28u wtgn=28u wtgp=7u
xtm2 iinn tm2a1 tm2b1 k1 iinp tm2a2 tm2b2 k2 vcm trim2 vdd vdd vss tia_trim wser=56u wtgn=56u wtgp=14u
xtm3 iinn tm3a1 tm3b1 k1 iinp tm3a2 tm3b2 k2 vcm trim3 vdd vdd vss tia_trim wser=110u wtgn=110u wtgp=28u
xtm0c1 tm0a1 tm0b1 vss cmim_x1 size=35.21u
xtm0c2 tm0a2 tm0b2 vss cmim_x1 size=35.21u
xtm1c1 tm1a1 tm1b1 vss cmim_x2 size=35.21u
xtm1c2 tm1a2 tm1b2 vss cmim_x2 size=35.21u
xtm2c1 tm2a1 tm2b1 vss cmim_x4 size=35.21u
xtm2c2 tm2a2 tm2b2 vss cmim_x4 size=35.21u
xtm3c1 tm3a1 tm3b1 vss cmim_x8 size=35.21u
xtm3c2 tm3a2 tm3b2 vss cmim_x8 size=35.21u

* trim, 1 MHz units: 6.34 pF more for each 4 MHz unit, enabled by sel1m, so
* that one step is 0.052 of the 1 MHz value as well
xto0 iinn to0a1 to0b1 k1 iinp to0a2 to0b2 k2 vcm trim0 sel1m vdd vss tia_trim wser=8u wtgn=8u wtgp=2u
xto1 iinn to1a1 to1b1 k1 iinp to1a2 to1b2 k2 vcm trim1 sel1m vdd vss tia_trim wser=16u wtgn=16u wtgp=4u
xto2 iinn to2a1 to2b1 k1 iinp to2a2 to2b2 k2 vcm trim2 sel1m vdd vss tia_trim wser=32u wtgn=32u wtgp=8u
xto3 iinn to3a1 to3b1 k1 iinp to3a2 to3b2 k2 vcm trim3 sel1m vdd vss tia_trim wser=64u wtgn=64u wtgp=16u
xto0c1 to0a1 to0b1 vss cmim_x1 size=64.96u
xto0c2 to0a2 to0b2 vss cmim_x1 size=64.96u
xto1c1 to1a1 to1b1 vss cmim_x2 size=64.96u
xto1c2 to1a2 to1b2 vss cmim_x2 size=64.96u
xto2c1 to2a1 to2b1 vss cmim_x4 size=64.96u
xto2c2 to2a2 to2b2 vss cmim_x4 size=64.96u
xto3c1 to3a1 to3b1 vss cmim_x8 size=64.96u
xto3c2 to3a2 to3b2 vss cmim_x8 size=64.96u
.ends tia_cin

* MIM unit arrays: equal units in parallel, the top plate on the first node,
* each with its bottom plate's capacitance to substrate, 0.5 % of the unit at
* the kit's 1.5 fF/um2 (the driven side carries it)
.subckt cmim_x1 top bot vss size=10u
xc top bot cap_cmim w={size} l={size}
xw bot vss cparasitic c={0.005 * 1.5e-3 * (size / 1u) ** 2 * 1e-12}
.ends cmim_x1

.subckt cmim_x2 top bot vss size=10u
xa top bot vss cmim_x1 size={size}
xb top bot vss cmim_x1 size={size}
.ends cmim_x2

.subckt cmim_x3 top bot vss size=10u
xa top bot vss cmim_x2 size={size}
xb top bot vss cmim_x1 size={size}
.ends cmim_x3

.subckt cmim_x4 top bot vss size=10u
xa top bot vss cmim_x2 size={size}
xb top bot vss cmim_x2 size={size}
.ends cmim_x4

.subckt cmim_x8 top bot vss size=10u
xa top bot vss cmim_x4 size={size}
xb top bot vss cmim_x4 size={size}
.ends cmim_x8

.subckt cmim_x10 top bot vss size=10u
xa top bot vss cmim_x8 size={size}
xb top bot vss cmim_x2 size={size}
.ends cmim_x10
