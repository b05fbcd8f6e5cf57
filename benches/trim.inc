* Bandwidth trim as at production test, run before the bench's own analyses
*
* The search works at 27 C and 1.20 V on this die (the corner's process,
* passives, reference current and mismatch sample) and picks the code whose
* -3 dB frequency is nearest the nominal in ratio. It then removes its
* excitation and hands the bench back the corner's supply and temperature.
* With trim_force at 0 to 15 the code is set without a search.
* Needs: sources vdd and vrefsup, the trim bit sources of benches/pins.inc,
* nodes pdn/pdp, outp/outn, bw_nominal, trim_force.

.param trim_code = {max(trim_force, 0)}

* search excitation: 0.5 A each way, so the response reads in Ohm
isearch pdn pdp dc 0 ac 0

.csparam search_nominal = bw_nominal
.csparam search_stop = {4 * bw_nominal}
.csparam search_force = trim_force

.control
set trim_code = -1
let search_forced = search_force
if search_forced >= 0
  set trim_code = "$&search_forced"
else
  option temp = 27
  alter vdd dc = 1.2
  alter vrefsup dc = 1.2
  alter @isearch[acmag] = 0.5

  * Bracket the largest code whose bandwidth is still at or above the nominal
  * (more C_IN, less bandwidth) between two measured neighbours. Each try
  * is the code that the last reading points at, at about 4 % of bandwidth a
  * step, kept strictly inside the bracket. The slope only sets how many tries
  * it takes, so the code is the one that successive approximation would pick.
  * The state lives in variables, because every ac analysis opens a new plot.
  set search_lo = -1
  set search_hi = 16
  set search_lo_error = -1
  set search_hi_error = -1
  set search_try_code = 8
  set search_count = 0
  let search_open = 1
  while search_open
    let search_count = $search_count + 1
    set search_count = "$&search_count"
    if $search_count > 16
      echo "trim search failed: no bracket after 16 tries"
      quit 1
    end
    let search_try = $search_try_code
    let search_b3 = floor(search_try / 8)
    let search_b2 = floor(search_try / 4) - 2 * floor(search_try / 8)
    let search_b1 = floor(search_try / 2) - 2 * floor(search_try / 4)
    let search_b0 = search_try - 2 * floor(search_try / 2)
    alter vtrimbit0 dc = $&search_b0
    alter vtrimbit1 dc = $&search_b1
    alter vtrimbit2 dc = $&search_b2
    alter vtrimbit3 dc = $&search_b3
    ac dec 40 100k $&search_stop
    let search_vd = db(v(outp) - v(outn))
    let search_f3db = -1
    meas ac search_gain find search_vd at=100e3
    let search_edge = search_gain - 3.0103
    meas ac search_f3db when search_vd=search_edge fall=1
    * A dead or broken die can still show a passive roll-off, so a -3 dB
    * point counts only with a passband near 80 dBOhm and within a factor of
    * two of the nominal, as a production test would demand.
    let search_valid = (search_f3db gt search_nominal / 2) and (search_f3db lt search_nominal * 2)
    let search_valid = search_valid and (abs(search_gain - 80) lt 6)
    if search_valid = 0
      echo "trim search failed: no valid -3 dB point at code $search_try_code"
      quit 1
    end
    echo "trim search: code $search_try_code, bandwidth $&search_f3db Hz"
    let search_error = abs(ln(search_f3db / search_nominal))
    if search_f3db >= search_nominal
      set search_lo = $search_try_code
      set search_lo_error = "$&search_error"
    else
      set search_hi = $search_try_code
      set search_hi_error = "$&search_error"
    end

    * next try, about 4 % of bandwidth a step
    let search_next = floor($search_try_code + ln(search_f3db / search_nominal) / 0.04)
    if search_next < $search_lo + 1
      let search_next = $search_lo + 1
    end
    if search_next > $search_hi - 1
      let search_next = $search_hi - 1
    end
    set search_try_code = "$&search_next"
    let search_open = $search_hi - $search_lo gt 1
  end

  * the bracket's lower code or the upper one, whichever is nearer in ratio;
  * code 0 when every code reads below the nominal, 15 when every code above
  set trim_code = $search_lo
  if $search_lo < 0
    set trim_code = $search_hi
  else
    if $search_hi < 16
      if $search_hi_error < $search_lo_error
        set trim_code = $search_hi
      end
    end
  end

  * The code goes in as a parameter so that it outlasts every reset of the
  * bench. The reset rebuilds the circuit from the deck, which restores the
  * corner's supplies and temperature and removes the excitation.
  alterparam trim_code = $trim_code
  reset
  destroy all
end
echo "trim_code = $trim_code"
.endc
