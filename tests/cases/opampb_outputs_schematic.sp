* opampb output devices as in the schematic, for the operating-point read-out test
.subckt opampb inp inn outp outn sensep sensen vcm ib sel1m park1m vdd vss
xbp0 ib ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xpop outp ap vdd vdd sg13_lv_pmos w=3.75u l=0.15u as=1.0875p ad=1.0875p ps=8.08u pd=8.08u m=60  ; output PMOS
xnop outp bp vss vss sg13_lv_nmos w=3u l=0.4u as=0.87p ad=0.87p ps=6.58u pd=6.58u m=60
xcabp ap bp cap_cmim w=15u l=15u
xpon outn an vdd vdd sg13_lv_pmos w=3.75u l=0.15u as=1.0875p ad=1.0875p
+ ps=8.08u pd=8.08u m=60
xnon outn bn vss vss sg13_lv_nmos w=3u l=0.4u as=0.87p ad=0.87p ps=6.58u pd=6.58u m=60
.ends opampb
.subckt other a b
xnop a b vss vss sg13_lv_nmos w=3u l=0.4u
.ends other
