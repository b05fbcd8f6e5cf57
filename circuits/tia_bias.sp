* tia_bias: op-amp bias currents and vcm reference
.subckt tia_bias iref ib_a ib_b ib_c vcm vdd vss

* reference diode
* 4u/8u keeps the diode at Vgs 0.5 to 0.57 V, in the middle of the ib pin range
* (vdd - 0.7 to vdd - 0.5 at 1.08 V). This centres the copy error from the
* finite output resistance, which stays around 1 %/100 mV even at L = 8 um.
xdiode iref iref vss vss sg13_lv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* bias outputs
* same unit as the diode, 1:1
xout_a ib_a iref vss vss sg13_lv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xout_b ib_b iref vss vss sg13_lv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xout_c ib_c iref vss vss sg13_lv_nmos w=4u l=8u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* vcm divider
* Five equal 6 kOhm units, three above and two below, set vcm = 0.4 vdd with
* matched units. 30 kOhm in total draws 33 to 49 uA over the corners.
xrtop1 vdd top1 vss rppd w=1u l=23u
xrtop2 top1 top2 vss rppd w=1u l=23u
xrtop3 top2 vcm vss rppd w=1u l=23u
xrbot1 vcm bot1 vss rppd w=1u l=23u
xrbot2 bot1 vss vss rppd w=1u l=23u

* vcm decoupling
* 9.6 pF against the 7.2 kOhm divider output gives a 2.3 MHz pole, which
* keeps supply and divider noise off the CMFB references and still follows
* a 10 us supply ramp within 50 ns.
xcvcm1 vcm vss cap_cmim w=40u l=40u
xcvcm2 vcm vss cap_cmim w=40u l=40u
xcvcm3 vcm vss cap_cmim w=40u l=40u
xcvcm4 vcm vss cap_cmim w=40u l=40u
.ends tia_bias
