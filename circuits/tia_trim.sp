* tia_trim: one bit of the C_IN bandwidth trim, both sides, with its own break-before-make driver
.subckt tia_trim a1 pa1 pb1 b1 a2 pa2 pb2 b2 vcm trim en vdd vss wser=10u wtgn=10u wtgp=4u

* The park gates are made here from the trim pin, so the trim needs no park
* pins. The park request waits for the buffered series gate line, so a unit
* is parked only after its series switches have opened. On the way in, the
* small park lines fall well before the large series lines rise. There is no
* loop back into the series path, because a cross-coupled pair made the
* operating point fail at slow_cold.

* enable: trim and en (en is sel1m for the 1 MHz units, vdd for the others)
* minimum gates, the load is the next gate
xna1 nand trim nx vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xna2 nx en vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpa1 nand trim vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpa2 nand en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xns on nand vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xps on nand vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* series gate lines
* 4u/8u drives up to about 1 pF of switch gates on both sides in a few ns
xnd1 selb on vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpd1 selb on vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xnd2 selp selb vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpd2 selp selb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u

* park request: nor(on, selp), high only once the series lines are low
* series PMOS at twice the width for the stacked pull-up
xnk1 kreq on vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnk2 kreq selp vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpk1 kx on vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpk2 kreq selp kx vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* park gate lines
* minimum inverters, four small park gates
xnp1 parkb kreq vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpp1 parkb kreq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnp2 parkp parkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpp2 parkp parkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* series switches, virtual-ground side
* NMOS at L = 0.25 um, as in the range banks, for the lowest on resistance at
* 0.65 V of gate drive; widths follow the unit's capacitance
xsa1 a1 selp pa1 vss sg13_lv_nmos w={wser} l=0.25u ng={ceil(wser/10.001u)} as={wser*0.29u} ad={wser*0.29u} ps={2*wser+0.58u} pd={2*wser+0.58u}
xsa2 a2 selp pa2 vss sg13_lv_nmos w={wser} l=0.25u ng={ceil(wser/10.001u)} as={wser*0.29u} ad={wser*0.29u} ps={2*wser+0.58u} pd={2*wser+0.58u}

* transmission gates, OpampB side
* OpampB's output stays within 70 mV of vcm, where the NMOS carries most of
* the current; the PMOS keeps the gate on at the fast corner's lower vcm
xsbn1 b1 selp pb1 vss sg13_lv_nmos w={wtgn} l=0.3u ng={ceil(wtgn/10.001u)} as={wtgn*0.29u} ad={wtgn*0.29u} ps={2*wtgn+0.58u} pd={2*wtgn+0.58u}
xsbp1 b1 selb pb1 vdd sg13_lv_pmos w={wtgp} l=0.3u ng={ceil(wtgp/10.001u)} as={wtgp*0.29u} ad={wtgp*0.29u} ps={2*wtgp+0.58u} pd={2*wtgp+0.58u}
xsbn2 b2 selp pb2 vss sg13_lv_nmos w={wtgn} l=0.3u ng={ceil(wtgn/10.001u)} as={wtgn*0.29u} ad={wtgn*0.29u} ps={2*wtgn+0.58u} pd={2*wtgn+0.58u}
xsbp2 b2 selb pb2 vdd sg13_lv_pmos w={wtgp} l=0.3u ng={ceil(wtgp/10.001u)} as={wtgp*0.29u} ad={wtgp*0.29u} ps={2*wtgp+0.58u} pd={2*wtgp+0.58u}

* park switches
* a few kOhm holds an idle unit at vcm against leakage
xka1 pa1 parkp vcm vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xkb1 pb1 parkp vcm vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xka2 pa2 parkp vcm vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xkb2 pb2 parkp vcm vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends tia_trim
