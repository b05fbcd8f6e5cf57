* OpampC: folded-cascode first stage, common-source output, biquad integrator
.subckt opampc inp inn outp outn sensep sensen vcm ib sel1m park1m vdd vss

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

* top source reference: 10u/1u per 10 uA
xbt1 vbt vbt vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbt2 vbt vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u

* input stage
* tail: 160 uA, gm/Id 15 keeps it saturated at slow_cold
xtail tail ib vdd vdd sg13_lv_pmos w=192u l=0.5u ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u
* input pair: 80 uA each at gm/Id 20 (1.5 mS), kept small so its 0.5 pF barely divides the C2 feedback
xinp fp inp tail tail sg13_lv_pmos w=192u l=0.5u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u
xinn fn inn tail tail sg13_lv_pmos w=192u l=0.5u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u

* fold sinks: 110 uA
* CMFB share at W/L 0.6, as in OpampA, so that the CMFB diode's cascode fits under vcmfb at ff, 85 C
* Only 10 uA is fixed, less than the 30 uA top source, so a cut-off input pair cannot latch the outputs high.
xsfp fp vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xscp fp vcmfb vss vss sg13_lv_nmos w=6u l=1u ng=5 as=1.32p ad=1.32p ps=9.4u pd=9.4u
xsfn fn vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xscn fn vcmfb vss vss sg13_lv_nmos w=6u l=1u ng=5 as=1.32p ad=1.32p ps=9.4u pd=9.4u

* cascodes and top sources: 30 uA per branch
xcnp xp vbnc fp vss sg13_lv_nmos w=14u l=0.5u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xcpp xp vbpc tp vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u  ; wide for a low Vdsat under the raised first-stage level
xtopp tp vbt vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xcnn xn vbnc fn vss sg13_lv_nmos w=14u l=0.5u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xcpn xn vbpc tn vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u  ; wide for a low Vdsat under the raised first-stage level
xtopn tn vbt vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* output stage: 160 uA per side for 1.6 mS into the 5k of R2
* L = 0.13 um lifts the first-stage nodes to 0.59 V at ff, 85 C (0.73 V at slow_cold), as in OpampA
xop outp xp vss vss sg13_lv_nmos w=5.2u l=0.13u ng=4 as=1.378p ad=0.988p ps=9.92u pd=6.72u
xlp outp ib vdd vdd sg13_lv_pmos w=192u l=0.5u ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u
xon outn xn vss vss sg13_lv_nmos w=5.2u l=0.13u ng=4 as=1.378p ad=0.988p ps=9.92u pd=6.72u
xln outn ib vdd vdd sg13_lv_pmos w=192u l=0.5u ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u

* Miller compensation, 4 MHz part: 1.6 pF with 1.2k for 100 MHz
xrzp xp mp vss rsil w=1u l=170.1u
xccp mp outp cap_cmim w=32.61u l=32.61u
xrzn xn mn vss rsil w=1u l=170.1u
xccn mn outn cap_cmim w=32.61u l=32.61u

* Miller compensation, 1 MHz part: three 2.1 pF units in their own 1.3k branch
* The units are larger than the fixed part because its wiring and switch parasitics do not scale, and 3 x 2.1 pF brings the GBW to a quarter.
* Switch orientation as in OpampA: NMOS side on the quiet branch node, transmission gate on the output.
xrwp xp wp vss rsil w=1u l=184.4u
xcsp0 cpa cpb cap_cmim w=37.36u l=37.36u
xcsp1 cpa cpb cap_cmim w=37.36u l=37.36u
xcsp2 cpa cpb cap_cmim w=37.36u l=37.36u
xswp wp cpa cpb outp vcm sel1m park1m vdd vss tia_switch wser=40u lser=0.5u wtgn=20u wtgp=40u ltg=0.5u
xrwn xn wn vss rsil w=1u l=184.4u
xcsn0 cna cnb cap_cmim w=37.36u l=37.36u
xcsn1 cna cnb cap_cmim w=37.36u l=37.36u
xcsn2 cna cnb cap_cmim w=37.36u l=37.36u
xswn wn cna cnb outn vcm sel1m park1m vdd vss tia_switch wser=40u lser=0.5u wtgn=20u wtgp=40u ltg=0.5u

* PMOS beside each branch switch's NMOS, as in OpampA
* The branch node sits at the first-stage level (0.64 V at fast_cold to 0.73 V at slow_cold),
* where the NMOS alone has 72 Ohm to 9.9 kOhm. With the PMOS the switch has 46 to 179 Ohm
* against the 1.3k nulling resistor. The PMOS well is tied to the branch node.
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

* common-mode amplifier: 20 uA per side into diodes that match the sink fingers
* The small Miller capacitor makes this loop fast. Split tails with 15k between the sources cut the
* pair's transconductance to about a third, and 20 uA per side moves the diode pole up, for about 63 deg.
xct1 cs1 ib vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xct2 cs2 ib vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xrdg cs1 cs2 vss rppd w=0.5u l=28.58u
xcm1 vcmfb cm cs1 cs1 sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xcm2 cdump vcm cs2 cs2 sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* The cascode puts the diode's drain near the fold nodes. The output common mode stays 7 to 14 mV
* under vcm over the corners. The dump diode needs no cascode.
xcdc1 vcmfb vbnc dd1 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; dd1 within 5 mV of the fold nodes
xcd1 dd1 vcmfb vss vss sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; a fifth of the CMFB sink
xcd2 cdump cdump vss vss sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; matches xcd1

* wire loads
xwfp fp vss cparasitic c=10f
xwfn fn vss cparasitic c=10f
xwxp xp vss cparasitic c=10f
xwxn xn vss cparasitic c=10f
xwtail tail vss cparasitic c=10f

* MIM bottom plates to substrate, 0.5 % of each Miller capacitor
xwbp outp vss cparasitic c=8f
xwbn outn vss cparasitic c=8f
xwbsp cpb vss cparasitic c=32f
xwbsn cnb vss cparasitic c=32f
.ends opampc
