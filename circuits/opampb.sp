* OpampB, lossy integrator of the Tow-Thomas biquad
.subckt opampb inp inn outp outn sensep sensen vcm ib sel1m park1m vdd vss

* bias reference
xbp0 ib ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u  ; unit of every PMOS mirror
xbn0 vbn vbn vss vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2  ; every NMOS mirror unit runs at 5 uA, for a low sink Vdsat
xbp1 vbn ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u  ; 10 uA into the NMOS reference

* cascode gate bias
xbp2 vbcn ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u  ; 10 uA for the NMOS cascode bias
xbcn vbcn vbcn xcn vss sg13_lv_nmos w=2.5u l=0.5u as=0.725p ad=0.725p ps=5.58u pd=5.58u  ; quarter of the NMOS cascode
xbcnt xcn vbcn vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; narrow and long, sets the sink drain voltage
xbn1 vbcp vbn vss vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=2  ; 10 uA for the PMOS cascode bias
xbcp vbcp vbcp xcp vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u  ; same density as the PMOS cascode
xbcpt xcp vbcp vdd vdd sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; narrow and long, sets the top source drain voltage

* class-AB replica, NMOS side: source over two diodes
* vgfn 0.71 V at typical, 0.85 V at slow_cold, so xbp3 keeps 0.23 V
xbp3 vgfn ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u m=4  ; 40 uA, the floating NMOS current
xrfn vgfn vgfn rn vss sg13_lv_nmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2  ; same as the floating NMOS
xrno rn rn vss vss sg13_lv_nmos w=3u l=0.4u as=0.87p ad=0.87p ps=6.58u pd=6.58u m=4  ; one of 15 parts of the output NMOS

* class-AB replica, PMOS side: regulated string
* vgfp sits at the output PMOS's Vsg plus the floating PMOS's below vdd: 0.30 V at
* typical but 0.04 V at slow_cold, where no current source fits under it. So
* xpass is a pass device whose gate the loop drives (triode at the slow corners),
* and the string current is set by xsen, a copy of xrfp beside it: 10 uA out of
* xsen against 10 uA of xref makes 40 uA in xrfp. gr 0.31 V typical, 0.42 V slow_cold.
xrpo rp rp vdd vdd sg13_lv_pmos w=3.75u l=0.15u as=1.0875p ad=1.0875p ps=8.08u pd=8.08u m=5  ; 50 uA, one of 12 parts of the output PMOS
xrfp vgfp vgfp rp rp sg13_lv_pmos w=80u l=0.5u as=23.2p ad=23.2p ps=160.58u pd=160.58u ng=8  ; same as the floating PMOS
xsen sd vgfp rp rp sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2  ; quarter of xrfp, senses its current
xsd sd sd vss vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4  ; low density keeps sd at 0.34 V, under rp less a Vdsat
xsm gr sd vss vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=4
xref gr ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u  ; 10 uA reference of the loop
xpass vgfp gr vss vss sg13_lv_nmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2  ; conducts 40 uA at 30 mV
xcgr gr vss cap_cmim w=26u l=26u  ; 1 pF, dominant pole of the loop

* input pair
xtail tail ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u m=28  ; 280 uA tail, sets gm and noise; tail 0.90 V typical, 0.91 V slow_cold
xinp0 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2  ; input unit, well on the tail; L=0.5u for headroom at 0.43 V common mode
xinp1 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinp2 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinp3 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinp4 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinp5 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinp6 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinp7 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinp8 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinp9 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinp10 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinp11 fp inp tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn0 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2  ; input unit, well on the tail; L=0.5u for headroom at 0.43 V common mode
xinn1 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn2 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn3 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn4 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn5 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn6 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn7 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn8 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn9 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn10 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2
xinn11 fn inn tail tail sg13_lv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2

* folded cascode, side p
xspp sp ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u m=8  ; 80 uA, doubles the cascode gm to lift the folding node pole
xcpp ap vbcp sp vdd sg13_lv_pmos w=40u l=0.5u as=11.6p ad=11.6p ps=80.58u pd=80.58u ng=4  ; PMOS cascode, wide for headroom
xfnp ap vgfn bp vss sg13_lv_nmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2  ; floating NMOS, low density keeps vgfn down
xfpp bp vgfp ap ap sg13_lv_pmos w=80u l=0.5u as=23.2p ad=23.2p ps=160.58u pd=160.58u ng=8  ; floating PMOS, low Vdsat for the 0.11 V across it at slow_cold
xcnp bp vbcn fp vss sg13_lv_nmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u  ; NMOS cascode
xsnp fp vbn vss vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=12  ; fixed 60 uA, under the 80 uA top source so a cut-off input pair cannot latch the outputs
xscp fp cmd vss vss sg13_lv_nmos w=32u l=0.5u ng=4 as=9.28p ad=9.28p ps=66.32u pd=66.32u  ; CMFB share of the sink, about 160 uA at balance
* output stage
xpop outp ap vdd vdd sg13_lv_pmos w=3.75u l=0.15u as=1.0875p ad=1.0875p ps=8.08u pd=8.08u m=60  ; short L cuts the gate load on ap, 0.7 mA quiescent
xnop outp bp vss vss sg13_lv_nmos w=3u l=0.4u as=0.87p ad=0.87p ps=6.58u pd=6.58u m=60  ; 0.7 mA quiescent, longer L for headroom at slow_cold
* compensation
* The 1 MHz part is about a quarter of the fixed part. OpampB's closed-loop pole
* sits in OpampA's loop and in the outer loop, and with a switched part equal to
* the fixed one it came within twice OpampA's crossover in the 1 MHz range.
* The nulling resistor, 1.0 kOhm, puts the Miller zero in the left half plane
* near the output pole of the heavy C_IN load. With 1.4 kOhm the zero sat so far
* under the output pole of a light load (fast die with slow passives, low trim
* code) that the loop crossed at 165 MHz, above the GBW, with 42 deg; 0.7 kOhm
* cost the CMFB loop its margin.
xcabp ap bp cap_cmim w=15u l=15u  ; 0.34 pF keeps ap following bp at high frequency
xrzp bp zp vss rsil w=1u l=140u  ; 1.0 kOhm, see above
xccp zp outp cap_cmim w=41.6u l=41.6u  ; 2.6 pF fixed Miller part
xcwp cpa cpb cap_cmim w=20u l=20u  ; 0.6 pF switched part, see above
xswp bp cpa cpb outp vcm sel1m park1m vdd vss tia_switch wser=50u lser=0.25u wtgn=60u wtgp=20u ltg=0.3u  ; both nodes stay near vcm, the low-swing sizing

* folded cascode, side n
xspn sn ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u m=8  ; 80 uA, doubles the cascode gm to lift the folding node pole
xcpn an vbcp sn vdd sg13_lv_pmos w=40u l=0.5u as=11.6p ad=11.6p ps=80.58u pd=80.58u ng=4  ; PMOS cascode, wide for headroom
xfnn an vgfn bn vss sg13_lv_nmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u ng=2  ; floating NMOS, low density keeps vgfn down
xfpn bn vgfp an an sg13_lv_pmos w=80u l=0.5u as=23.2p ad=23.2p ps=160.58u pd=160.58u ng=8  ; floating PMOS, low Vdsat for the 0.11 V across it at slow_cold
xcnn bn vbcn fn vss sg13_lv_nmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u  ; NMOS cascode
xsnn fn vbn vss vss sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=12  ; fixed 60 uA, under the 80 uA top source so a cut-off input pair cannot latch the outputs
xscn fn cmd vss vss sg13_lv_nmos w=32u l=0.5u ng=4 as=9.28p ad=9.28p ps=66.32u pd=66.32u  ; CMFB share of the sink, about 160 uA at balance
* output stage
xpon outn an vdd vdd sg13_lv_pmos w=3.75u l=0.15u as=1.0875p ad=1.0875p ps=8.08u pd=8.08u m=60  ; short L cuts the gate load on an, 0.7 mA quiescent
xnon outn bn vss vss sg13_lv_nmos w=3u l=0.4u as=0.87p ad=0.87p ps=6.58u pd=6.58u m=60  ; 0.7 mA quiescent, longer L for headroom at slow_cold
* compensation
xcabn an bn cap_cmim w=15u l=15u  ; 0.34 pF keeps an following bn at high frequency
xrzn bn zn vss rsil w=1u l=140u  ; 1.0 kOhm, as side p
xccn zn outn cap_cmim w=41.6u l=41.6u  ; 2.6 pF fixed Miller part
xcwn cna cnb cap_cmim w=20u l=20u  ; 0.6 pF switched part, see above
xswn bn cna cnb outn vcm sel1m park1m vdd vss tia_switch wser=50u lser=0.25u wtgn=60u wtgp=20u ltg=0.3u  ; both nodes stay near vcm, the low-swing sizing

* CMFB
* The sense resistors hang on sensep and sensen, which the top joins to the outputs
* on the load side of the stability testbench's break.
xrcp sensep vcms vss rppd w=0.5u l=77u  ; 39 kOhm, light load on the output
xrcn sensen vcms vss rppd w=0.5u l=77u  ; 39 kOhm, light load on the output
xcsp sensep vcms cap_cmim w=16.4u l=16.4u  ; 0.38 pF bypass, lead in the CMFB loop
xcsn sensen vcms cap_cmim w=16.4u l=16.4u  ; 0.38 pF bypass, lead in the CMFB loop
xcmt tcm ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u m=4  ; 40 uA CMFB tail; tcm 0.91 V typical, 0.92 V slow_cold
xcm1 cmd vcms tcm tcm sg13_lv_pmos w=30u l=0.5u as=8.7p ad=8.7p ps=60.58u pd=60.58u ng=3  ; CMFB pair, sense side, well on the tail
xcm2 cmx vcm tcm tcm sg13_lv_pmos w=30u l=0.5u as=8.7p ad=8.7p ps=60.58u pd=60.58u ng=3  ; CMFB pair, reference side
xcmd1 cmd cmd vss vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; CMFB diode, an eighth of the CMFB sink
xcmd2 cmx cmx vss vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; dummy diode for equal drain voltages

.ends opampb
