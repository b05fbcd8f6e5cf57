* parallel fingers merged by layout/merge_fingers.py
* opampb, extracted by Magic, renumbered and with one output NMOS split in two groups
.subckt opampb inp inn outp outn sensep sensen vcm ib sel1m park1m vdd vss
X0 outp bp vss vss sg13_lv_nmos w=3u l=0.4u as=5.8e-13 ad=5.7e-13 ps=3.5e-06 pd=3.38e-06 m=40 pre_layout=0
X3 vss bp outp vss sg13_lv_nmos w=3u l=0.4u as=5.8e-13 ad=5.7e-13 ps=3.5e-06 pd=3.38e-06 m=20 pre_layout=0
X6 outn an vdd vdd sg13_lv_pmos w=3.75u l=0.15u as=7.3e-13 ad=7.1e-13 ps=4.28e-06 pd=4.13e-06 m=60 pre_layout=0
X11 vdd ap outp vdd sg13_lv_pmos w=3.75u l=0.15u as=7.3e-13 ad=7.1e-13 ps=4.28e-06 pd=4.13e-06 m=60 pre_layout=0
X14 outn bn vss vss sg13_lv_nmos w=3u l=0.4u as=5.8e-13 ad=5.7e-13 ps=3.5e-06 pd=3.38e-06 m=60 pre_layout=0
X20 ap bp cap_cmim l=15u w=15u
X21 outp ap vss vss sg13_lv_nmos w=3u l=0.4u as=5.8e-13 ad=5.7e-13 ps=3.5e-06 pd=3.38e-06 pre_layout=0
C1 outp vss 1.2f
.ends
