* trim_steps: -3 dB bandwidth at every trim code, at the corner's supply and temperature
.include circuits/tia.sp
.include benches/fixture.inc
xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia
ipd pdn pdp dc 0 ac 0

.csparam bw = bw_nominal
.csparam stop = {4 * bw_nominal}
.control
alter @ipd[acmag] = 0.5
echo "code bw_hz" > trim_steps.txt
let code = 0
while code < 16
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8)
  alter vtrimbit0 dc = $&b0
  alter vtrimbit1 dc = $&b1
  alter vtrimbit2 dc = $&b2
  alter vtrimbit3 dc = $&b3
  ac dec 40 100k $&stop
  let zdb = db(v(outp) - v(outn))
  meas ac gain find zdb at=100e3
  let edge = gain - 3.0103
  meas ac f3db when zdb=edge fall=1
  echo "$&code $&f3db" >> trim_steps.txt
  destroy
  let code = code + 1
end
.endc
.end
