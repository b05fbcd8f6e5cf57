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

  * Successive approximation for the largest code whose bandwidth is still at
  * or above the nominal (more C_IN, less bandwidth). The last rejected try is
  * always that code plus one, so both neighbours of the nominal are measured.
  set search_code = 0
  set search_next_error = -1
  foreach search_step 8 4 2 1 0
    let search_try = $search_code + $search_step
    if $search_step = 0
      if $search_code > 0
        break
      end
    end
    set search_try_code = "$&search_try"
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
    if $search_step = 0
      * code 0, measured only when every try was below the nominal
      set search_code_error = "$&search_error"
    else
      if search_f3db >= search_nominal
        set search_code = $search_try_code
        set search_code_error = "$&search_error"
      else
        set search_next_error = "$&search_error"
      end
    end
  end

  * the code found or the next one up, whichever is nearer in ratio
  set trim_code = $search_code
  if $search_next_error >= 0
    if $search_next_error < $search_code_error
      let search_next = $search_code + 1
      set trim_code = "$&search_next"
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
