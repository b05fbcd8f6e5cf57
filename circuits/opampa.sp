* OpampA: folded-cascode first stage, common-source output, TIA amplifier
.subckt opampa inp inn outp outn sensep sensen vcm ib sel1m park1m vdd vss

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

* top source reference: 10u/1u per 10 uA, gm/Id about 10 for low noise
xbt1 vbt vbt vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbt2 vbt vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u

* input stage
* tail: 240 uA, gm/Id 15 keeps it saturated with 0.19 V at slow_cold
xtail tail ib vdd vdd sg13_lv_pmos w=288u l=0.5u ng=48 as=56.52p ad=54.72p ps=318.8u pd=306.2u
* input pair: 120 uA each near weak inversion (gm/Id 23, 2.7 mS) for noise, wells on the tail for headroom
xinp fp inp tail tail sg13_lv_pmos w=512u l=0.5u ng=64 as=99.68p ad=97.28p ps=552.9u pd=536.3u
xinn fn inn tail tail sg13_lv_pmos w=512u l=0.5u ng=64 as=99.68p ad=97.28p ps=552.9u pd=536.3u

* fold sinks: 150 uA, 1.6u/1u fingers at 10 uA (gm/Id 9)
* Only 10 uA is fixed, less than the 30 uA top source, so a cut-off input pair cannot latch the outputs high.
xsfp fp vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xscp fp vcmfb vss vss sg13_lv_nmos w=22.4u l=1u ng=14 as=4.736p ad=4.256p ps=31.52u pd=27.72u
xsfn fn vbn vss vss sg13_lv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xscn fn vcmfb vss vss sg13_lv_nmos w=22.4u l=1u ng=14 as=4.736p ad=4.256p ps=31.52u pd=27.72u

* cascodes and top sources: 30 uA per branch
xcnp xp vbnc fp vss sg13_lv_nmos w=14u l=0.5u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xcpp xp vbpc tp vdd sg13_lv_pmos w=28u l=0.5u ng=3 as=6.72p ad=6.72p ps=38.77u pd=38.77u
xtopp tp vbt vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xcnn xn vbnc fn vss sg13_lv_nmos w=14u l=0.5u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xcpn xn vbpc tn vdd sg13_lv_pmos w=28u l=0.5u ng=3 as=6.72p ad=6.72p ps=38.77u pd=38.77u
xtopn tn vbt vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* output stage: 200 uA per side
* short NMOS at gm/Id 10 holds the first-stage nodes near 0.56 V, which gives both cascode stacks room
* At 100 uA the output pole sat under the 1 MHz range's crossover, where Cf, C3 and the ADC
* load the output with about 24 pF.
xop outp xp vss vss sg13_lv_nmos w=10u l=0.2u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u
xlp outp ib vdd vdd sg13_lv_pmos w=240u l=0.5u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u
xon outn xn vss vss sg13_lv_nmos w=10u l=0.2u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u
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
* The branch node sits at 0.53 V (fast_cold) to 0.62 V (slow_cold), where the NMOS alone
* had 54 to 585 Ohm and moved the branch zero with the corner. With the PMOS in parallel
* the switch has 45 to 233 Ohm. Its well is tied to the branch node to avoid the body
* effect, so it needs a well of its own.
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
* narrow cascodes put the diodes' drains near the fold nodes, so the 14:1 mirror holds its ratio
xcdc1 vcmfb vbnc dd1 vss sg13_lv_nmos w=2.8u l=0.5u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xcd1 dd1 vcmfb vss vss sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xcdc2 cdump vbnc dd2 vss sg13_lv_nmos w=2.8u l=0.5u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xcd2 dd2 cdump vss vss sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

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
