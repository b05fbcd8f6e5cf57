* OpampA: folded-cascode first stage, common-source output, TIA amplifier
.subckt opampa inp inn outp outn sensep sensen vcm ib sel1m park1m vdd vss

* PMOS mirror family: 6u/0.5u fingers at 5 uA each (gm/Id about 15)
* ib is a diode that tia_bias pulls 10 uA out of
xbp ib ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* NMOS bias family: 6.4u/4u per 10 uA, long for matching
xbn1 vbn ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xbn2 vbn vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u

* NMOS cascode bias: cascode replica over a long triode device that shares its gate
* The triode device's drain tracks the sinks' Vdsat over process and temperature. The fold
* nodes sit 20 to 40 mV above the sinks' Vdsat
* (0.27 V at slow_cold, 0.38 V at ff, 85 C, 1.08 V). A resistor alone moved them with the
* resistor corner and the reference current, and put the cascodes into triode at ff, wcs.
xbc1 vbnc ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xbc2 vbnc vbnc nbcr vss sg13_lv_nmos w=4.667u l=0.5u ng=1 as=1.587p ad=1.587p ps=10.01u pd=10.01u  ; cascode density
xbct nbc vbnc vss vss sg13_lv_nmos w=1.7u l=4u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u  ; sets the fold node level, in triode
xrbc nbc nbcr vss rppd w=0.5u l=28u  ; about 14k, lifts the fold nodes most at cold

* PMOS cascode bias, the same structure without the resistor
* The top sources keep 10 to 30 mV over Vdsat (vdd - 0.16 V at slow_cold, vdd - 0.22 V at ff, 85 C).
xbc3 vbpc vbpc pbc vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; cascode density
xbcpt pbc vbpc vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; sets the top source drain, in triode
xbc4 vbpc vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u

* top source reference: 10u/1u per 10 uA, gm/Id about 10 for low noise
xbt1 vbt vbt vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbt2 vbt vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u

* input stage
* tail: 240 uA, gm/Id 15 keeps it saturated with 0.19 V at slow_cold
xtail tail ib vdd vdd sg13_lv_pmos w=288u l=0.5u ng=48 as=56.52p ad=54.72p ps=318.8u pd=306.2u
* input pair: 120 uA each near weak inversion (gm/Id 23, 2.7 mS) for noise, wells on the tail for headroom
xinp fp inp tail tail sg13_lv_pmos w=512u l=0.5u ng=64 as=99.68p ad=97.28p ps=552.9u pd=536.3u
xinn fn inn tail tail sg13_lv_pmos w=512u l=0.5u ng=64 as=99.68p ad=97.28p ps=552.9u pd=536.3u

* fold sinks: 150 uA
* The CMFB share runs at W/L 0.6 (gm/Id about 7). Its gate then sits high enough over its Vdsat
* for the CMFB diode's cascode to stay saturated at ff, 85 C, 1.08 V (vcmfb 0.57 V there).
* Only 10 uA is fixed, less than the 30 uA top source, so a cut-off input pair cannot latch the outputs high.
xsfp fp vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xscp fp vcmfb vss vss sg13_lv_nmos w=8.4u l=1u ng=7 as=1.776p ad=1.776p ps=12.56u pd=12.56u
xsfn fn vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xscn fn vcmfb vss vss sg13_lv_nmos w=8.4u l=1u ng=7 as=1.776p ad=1.776p ps=12.56u pd=12.56u

* cascodes and top sources: 30 uA per branch
xcnp xp vbnc fp vss sg13_lv_nmos w=14u l=0.5u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xcpp xp vbpc tp vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u  ; wide for a low Vdsat under the raised first-stage level
xtopp tp vbt vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xcnn xn vbnc fn vss sg13_lv_nmos w=14u l=0.5u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xcpn xn vbpc tn vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u  ; wide for a low Vdsat under the raised first-stage level
xtopn tn vbt vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* output stage: 200 uA per side
* The output NMOS uses L = 0.15 um, where the kit's threshold is higher than at 0.2 um. This lifts
* the first-stage nodes to 0.56 V at ff, 85 C and 0.70 V at slow_cold, which is the room for the
* sink and the NMOS cascode at 1.08 V. Its gm is 8 % under the former 10u/0.2u device's, which costs
* about 4 deg of margin at fast_cold in the 1 MHz range. L = 0.13 um cost 6.5 deg, and 10u/0.15u
* put the NMOS cascodes 23 mV into triode at ff, 85 C.
* At 100 uA the output pole sat under the 1 MHz range's crossover, where Cf, C3 and the ADC
* load the output with about 24 pF.
xop outp xp vss vss sg13_lv_nmos w=7.5u l=0.15u ng=8 as=1.706p ad=1.425p ps=13.01u pd=10.54u
xlp outp ib vdd vdd sg13_lv_pmos w=240u l=0.5u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u
xon outn xn vss vss sg13_lv_nmos w=7.5u l=0.15u ng=8 as=1.706p ad=1.425p ps=13.01u pd=10.54u
xln outn ib vdd vdd sg13_lv_pmos w=240u l=0.5u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u

* Miller compensation, 4 MHz part: 7.9 pF with 1.34k
* The zero sits near the output pole. A larger resistor pushes OpampA's crossover up into
* OpampB's closed-loop pole and costs OpampB its margin in the 4 MHz range.
* 7.9 pF makes OpampA fast enough for Cf to carry 0.6 of the A(s) pole, which keeps the
* slow corners' passband flat (Cf in the top netlist).
xrzp xp mp vss rsil w=1u l=190u
xccp mp outp cap_cmim w=72.52u l=72.52u
xrzn xn mn vss rsil w=1u l=190u
xccn mn outn cap_cmim w=72.52u l=72.52u

* Miller compensation, 1 MHz part: four 6.43 pF units in their own branch, 33.6 pF in all with the part above
* The switch's NMOS side sits on the branch node, which stays at the first-stage level (0.5 to 0.65 V)
* and hardly moves, while the output swings 250 mV. The transmission gate is therefore on the output.
* A shared nulling resistor would put the 1 MHz zero well below the output pole, because the photodiode load does not scale with the range.
* 1.64k plus the switch's 80 Ohm at typical keeps the branch at its former 44 ns.
xrwp xp wp vss rsil w=1u l=233u
xcsp0 cpa cpb cap_cmim w=65.42u l=65.42u
xcsp1 cpa cpb cap_cmim w=65.42u l=65.42u
xcsp2 cpa cpb cap_cmim w=65.42u l=65.42u
xcsp3 cpa cpb cap_cmim w=65.42u l=65.42u
xswp wp cpa cpb outp vcm sel1m park1m vdd vss tia_switch wser=40u lser=0.5u wtgn=40u wtgp=80u ltg=0.5u
xrwn xn wn vss rsil w=1u l=233u
xcsn0 cna cnb cap_cmim w=65.42u l=65.42u
xcsn1 cna cnb cap_cmim w=65.42u l=65.42u
xcsn2 cna cnb cap_cmim w=65.42u l=65.42u
xcsn3 cna cnb cap_cmim w=65.42u l=65.42u
xswn wn cna cnb outn vcm sel1m park1m vdd vss tia_switch wser=40u lser=0.5u wtgn=40u wtgp=80u ltg=0.5u

* PMOS beside each branch switch's NMOS
* The branch node sits at 0.60 V (fast_cold) to 0.70 V (slow_cold), where the NMOS alone
* has 64 Ohm to 3.2 kOhm and would move the branch zero with the corner. With the PMOS in
* parallel the switch has 46 to 206 Ohm. Its well is tied to the branch node to avoid the
* body effect, so it needs a well of its own.
xsin selm sel1m vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsip selm sel1m vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xswpp wp selm cpa wp sg13_lv_pmos w=40u l=0.13u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xswnp wn selm cna wn sg13_lv_pmos w=40u l=0.13u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u

* common-mode sense: 50k per side
* The 0.1 pF across each sense resistor adds lead near the common-mode crossover.
xrsp sensep cm vss rppd w=0.5u l=95.88u
xrsn sensen cm vss rppd w=0.5u l=95.88u
xcfp sensep cm cap_cmim w=8.112u l=8.112u
xcfn sensen cm cap_cmim w=8.112u l=8.112u

* common-mode amplifier: 10 uA per side into diodes that match the sink fingers
* Split tails with 10k between the sources halve the pair's transconductance, which keeps the
* common-mode margin near 60 deg. No DC current flows in it, so it costs no headroom, and vcm stays a gate input.
xct1 cs1 ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xct2 cs2 ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xrdg cs1 cs2 vss rppd w=0.5u l=18.96u
xcm1 vcmfb cm cs1 cs1 sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xcm2 cdump vcm cs2 cs2 sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* The cascode puts the diode's drain near the fold nodes, so the 14:1 mirror holds its ratio.
* The dump side needs no cascode, because its diode already sits at the same gate voltage.
xcdc1 vcmfb vbnc dd1 vss sg13_lv_nmos w=4.5u l=0.5u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  ; dd1 about 5 mV under the fold nodes
xcd1 dd1 vcmfb vss vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; a fourteenth of the CMFB sink
xcd2 cdump cdump vss vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; matches xcd1

* wire loads
xwfp fp vss cparasitic c=10f
xwfn fn vss cparasitic c=10f
xwxp xp vss cparasitic c=10f
xwxn xn vss cparasitic c=10f
xwtail tail vss cparasitic c=10f

* MIM bottom plates to substrate, 0.5 % of each Miller capacitor
xwbp outp vss cparasitic c=40f
xwbn outn vss cparasitic c=40f
xwbsp cpb vss cparasitic c=129f
xwbsn cnb vss cparasitic c=129f
.ends opampa
