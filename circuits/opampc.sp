* OpampC: folded-cascode first stage, common-source output, biquad integrator
.subckt opampc inp inn outp outn sensep sensen vcm ib sel1m park1m vdd vss

* PMOS mirror family: 6u/0.5u fingers at 5 uA each (gm/Id about 15)
* ib is a diode that tia_bias pulls 10 uA out of
xbp ib ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* NMOS bias family: 6.4u/4u per 10 uA, long for matching
xbn1 vbn ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xbn2 vbn vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u

* NMOS cascode bias: diode at the cascode's density plus 10 uA x 33k puts the fold nodes near 0.29 V
xbc1 vbnc ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xrbn vbnc nbc vss rppd w=0.5u l=63.19u
xbc2 nbc nbc vss vss sg13_lv_nmos w=4.667u l=0.5u ng=1 as=1.587p ad=1.587p ps=10.01u pd=10.01u

* PMOS cascode bias: 10 uA x 28k leaves about 0.25 V across the top sources
xbc3 pbc pbc vdd vdd sg13_lv_pmos w=9.333u l=0.5u ng=1 as=3.173p ad=3.173p ps=19.35u pd=19.35u
xrbp pbc vbpc vss rppd w=0.5u l=53.58u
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

* fold sinks: 110 uA, 1.6u/1u fingers at 10 uA
* Only 10 uA is fixed, less than the 30 uA top source, so a cut-off input pair cannot latch the outputs high.
xsfp fp vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xscp fp vcmfb vss vss sg13_lv_nmos w=16u l=1u ng=10 as=3.52p ad=3.04p ps=23.6u pd=19.8u
xsfn fn vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xscn fn vcmfb vss vss sg13_lv_nmos w=16u l=1u ng=10 as=3.52p ad=3.04p ps=23.6u pd=19.8u

* cascodes and top sources: 30 uA per branch
xcnp xp vbnc fp vss sg13_lv_nmos w=14u l=0.5u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xcpp xp vbpc tp vdd sg13_lv_pmos w=28u l=0.5u ng=3 as=6.72p ad=6.72p ps=38.77u pd=38.77u
xtopp tp vbt vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xcnn xn vbnc fn vss sg13_lv_nmos w=14u l=0.5u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xcpn xn vbpc tn vdd sg13_lv_pmos w=28u l=0.5u ng=3 as=6.72p ad=6.72p ps=38.77u pd=38.77u
xtopn tn vbt vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* output stage: 160 uA per side for 1.6 mS into the 5k of R2
* short NMOS at gm/Id 10 holds the first-stage nodes near 0.55 V, as in OpampA
xop outp xp vss vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xlp outp ib vdd vdd sg13_lv_pmos w=192u l=0.5u ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u
xon outn xn vss vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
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
* cascodes sized so the diodes' drains track the fold nodes, which holds the output common mode within 7 mV
xcdc1 vcmfb vbnc dd1 vss sg13_lv_nmos w=3.733u l=0.5u ng=1 as=1.269p ad=1.269p ps=8.147u pd=8.147u
xcd1 dd1 vcmfb vss vss sg13_lv_nmos w=3.2u l=1u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
xcdc2 cdump vbnc dd2 vss sg13_lv_nmos w=3.733u l=0.5u ng=1 as=1.269p ad=1.269p ps=8.147u pd=8.147u
xcd2 dd2 cdump vss vss sg13_lv_nmos w=3.2u l=1u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u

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
