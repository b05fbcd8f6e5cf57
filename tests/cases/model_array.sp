* test case: a MIM unit array of three, a plain capacitor and a resistor
.subckt top a b vss
xarr a b vss two_and_one size=20u
xplain a vss cap_cmim w=10u l=10u
xr a b vss rppd w=1u l=10u
.ends top

.subckt one t b vss size=1u
xc t b cap_cmim w={size} l={size}
xw b vss cparasitic c={0.01 * (size / 1u) ** 2 * 1e-15}
.ends one

.subckt two t b vss size=1u
xa t b vss one size={size}
xb t b vss one size={size}
.ends two

.subckt two_and_one t b vss size=1u
xa t b vss two size={size}
xb t b vss one size={size}
.ends two_and_one
