* Range and trim pins through the controller's output impedance: 0.5 ns edges
* from 2 kOhm into 0.25 pF, levels that follow the supply as logic outputs do.
* The bits (selbit, parkbit, trimbit0..3) are 0 or 1 V.
bsel selsrc 0 v = v(selbit) * v(vdd)
rsel selsrc sel1m 2k
csel sel1m 0 0.25p
bpark parksrc 0 v = v(parkbit) * v(vdd)
rpark parksrc park1m 2k
cpark park1m 0 0.25p
btrim0 trimsrc0 0 v = v(trimbit0) * v(vdd)
btrim1 trimsrc1 0 v = v(trimbit1) * v(vdd)
btrim2 trimsrc2 0 v = v(trimbit2) * v(vdd)
btrim3 trimsrc3 0 v = v(trimbit3) * v(vdd)
rtrim0 trimsrc0 trim0 2k
rtrim1 trimsrc1 trim1 2k
rtrim2 trimsrc2 trim2 2k
rtrim3 trimsrc3 trim3 2k
ctrim0 trim0 0 0.25p
ctrim1 trim1 0 0.25p
ctrim2 trim2 0 0.25p
ctrim3 trim3 0 0.25p
