* margin finder case: an extracted-style opampb with renamed devices, a swapped
* input device, a dummy, a flattened switch and the replica's pass device
.subckt opampb inp inn outp outn sensep sensen vcm ib sel1m park1m vdd vss
X0 ts vbt vdd vdd sg13_lv_pmos w=4u l=0.5u m=2
X1 fp inp ts vdd sg13_lv_pmos w=6u l=0.5u m=12
X2 ts inn fn vdd sg13_lv_pmos w=6u l=0.5u m=12
X3 outp ap vdd vdd sg13_lv_pmos w=3.75u l=0.15u m=60
X4 vss bp outp vss sg13_lv_nmos w=3u l=0.4u m=40
X5 fp vbcn xcn vss sg13_lv_nmos w=2u l=0.3u m=4
X6 vss vss vss vss sg13_lv_nmos w=1u l=0.3u
X7 xswp_a sel1m outp vss sg13_lv_nmos w=2u l=0.15u
X8 vgfp gr vss vss sg13_lv_nmos w=1u l=2u
X9 xswn_b xswn_g vss vss sg13_lv_nmos w=1u l=0.15u
.ends
