* two sides of a small bank, with a continuation line and a switch
.subckt top a b c vss
xra a b vss rppd w=1u
+ l=20u
xca a c cap_cmim w=10u l=10u
xcb a c cap_cmim w=10u l=10u
xw1 a vss cparasitic c=40f
xs1 a p1 p2 b vcm sel park vdd vss tia_switch wser=90u lser=0.25u
xm1 a g b vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends top
