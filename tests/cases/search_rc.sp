* trim search on an RC whose bandwidth falls with the code, as the TIA's does
.param bw_nominal = 1e6
.param trim_force = -1
.param c_unit = 0.6p
.param c_fixed = 10.8p

* 10 kOhm a side reads 80 dBOhm differential
rp pdp 0 10k
rn pdn 0 10k
cp pdp 0 {c_fixed}
cn pdn 0 {c_fixed}
ep outp 0 pdp 0 1
en outn 0 pdn 0 1

* binary-weighted units, each behind a conductance that its bit turns on
b0p pdp u0p i = v(pdp, u0p) * (v(trim0) > 0.5 ? 1e3 : 1e-12)
c0p u0p 0 {1 * c_unit}
b1p pdp u1p i = v(pdp, u1p) * (v(trim1) > 0.5 ? 1e3 : 1e-12)
c1p u1p 0 {2 * c_unit}
b2p pdp u2p i = v(pdp, u2p) * (v(trim2) > 0.5 ? 1e3 : 1e-12)
c2p u2p 0 {4 * c_unit}
b3p pdp u3p i = v(pdp, u3p) * (v(trim3) > 0.5 ? 1e3 : 1e-12)
c3p u3p 0 {8 * c_unit}
b0n pdn u0n i = v(pdn, u0n) * (v(trim0) > 0.5 ? 1e3 : 1e-12)
c0n u0n 0 {1 * c_unit}
b1n pdn u1n i = v(pdn, u1n) * (v(trim1) > 0.5 ? 1e3 : 1e-12)
c1n u1n 0 {2 * c_unit}
b2n pdn u2n i = v(pdn, u2n) * (v(trim2) > 0.5 ? 1e3 : 1e-12)
c2n u2n 0 {4 * c_unit}
b3n pdn u3n i = v(pdn, u3n) * (v(trim3) > 0.5 ? 1e3 : 1e-12)
c3n u3n 0 {8 * c_unit}

* supplies and pins as the benches name them
vdd vdd 0 dc 1.2
vrefsup refsup 0 dc 1.2
.param trim_code = {max(trim_force, 0)}
vtrimbit0 trim0 0 dc 0
vtrimbit1 trim1 0 dc 0
vtrimbit2 trim2 0 dc 0
vtrimbit3 trim3 0 dc 0
