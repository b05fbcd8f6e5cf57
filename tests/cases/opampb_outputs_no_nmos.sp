* opampb with the side-n output NMOS missing
.subckt opampb inp inn outp outn sensep sensen vcm ib sel1m park1m vdd vss
X0 outp bp vss vss sg13_lv_nmos w=3u l=0.4u m=60
X6 outn an vdd vdd sg13_lv_pmos w=3.75u l=0.15u m=60
X11 vdd ap outp vdd sg13_lv_pmos w=3.75u l=0.15u m=60
X14 outn bn vdd vss sg13_lv_nmos w=3u l=0.4u m=60
.ends
