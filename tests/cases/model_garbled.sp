* a capacitor whose size is not a number
xca a c cap_cmim w=ten l=10u
