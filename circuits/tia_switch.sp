* tia_switch: one switched capacitor part of a range bank
.subckt tia_switch a pa pb b vcm sel park vdd vss wser=20u lser=0.5u wtgn=10u wtgp=20u ltg=0.13u wpark=2u lpark=0.5u

* sel drivers
* The first inverter also drives the transmission gate PMOS. Its load is up to 1 pF,
* which only slows the range change to a few ns.
* 1u/2u, small input load on the control logic
xds1 selb sel vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xds2 selb sel vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 2u/4u, drives up to about 1 pF of NMOS gates
xds3 selp selb vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xds4 selp selb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* park drivers
* The park request waits for the buffered series gate line, so a part is
* parked only after its series switches have opened. Reset raises park1m in
* the same instant as it drops sel1m, with no open clock between.
* minimum gates, the park gates are small
xdp1 parkb park vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp2 parkb park vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* park request: nor(parkb, selp), high only once the series lines are low
* Skewed low (wide NMOS on selp, narrow stacked PMOS), so that the request
* waits for selp to fall under vcm, where the series NMOS is off. The large
* series line falls over 1 to 2.5 ns, the park chain takes a few tens of ps.
xnk1 kreq parkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnk2 kreq selp vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpk1 kx parkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpk2 kreq selp kx vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* park gate line, two minimum inverters
xdp3 kreqb kreq vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp4 kreqb kreq vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdp5 parkp kreqb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdp6 parkp kreqb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* series switch, quiet side
* Fingers are kept at 10 um or less because the kit models are fitted only up to there.
* A single PMOS finger wider than about 15 um loses most of its current in simulation.
* The NMOS only passes vcm with 0.65 V of gate drive at 1.08 V. Near L = 0.25 um the
* lower threshold of the longer channel gives the least on resistance per width.
xsa a selp pa vss sg13_lv_nmos w={wser} l={lser} ng={ceil(wser/10.001u)} as={wser*0.29u} ad={wser*0.29u} ps={2*wser+0.58u} pd={2*wser+0.58u}

* transmission gate, swinging side
* Between vcm and vcm + 250 mV both devices are weak at ss, 1.08 V. For that swing the
* PMOS is made about 2.2 times the NMOS with L = 0.3 um, for +/-60 mV a quarter of it.
xsbn b selp pb vss sg13_lv_nmos w={wtgn} l={ltg} ng={ceil(wtgn/10.001u)} as={wtgn*0.29u} ad={wtgn*0.29u} ps={2*wtgn+0.58u} pd={2*wtgn+0.58u}
xsbp b selb pb vdd sg13_lv_pmos w={wtgp} l={ltg} ng={ceil(wtgp/10.001u)} as={wtgp*0.29u} ad={wtgp*0.29u} ps={2*wtgp+0.58u} pd={2*wtgp+0.58u}

* park switches
* A few kOhm is enough, the idle plates only carry leakage and the small
* charge that couples through the open series switches.
xka pa parkp vcm vss sg13_lv_nmos w={wpark} l={lpark} ng={ceil(wpark/10.001u)} as={wpark*0.29u} ad={wpark*0.29u} ps={2*wpark+0.58u} pd={2*wpark+0.58u}
xkb pb parkp vcm vss sg13_lv_nmos w={wpark} l={lpark} ng={ceil(wpark/10.001u)} as={wpark*0.29u} ad={wpark*0.29u} ps={2*wpark+0.58u} pd={2*wpark+0.58u}
.ends tia_switch
