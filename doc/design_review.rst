Design review
=============

The plan was read against the requirements with hand calculation and small
macro-models of the half circuit, looking for faults in normal operation, at the
limits and at mode changes. Each row below is a case that failed in the plan as
first written, the fix that the design now carries, and the run that covers it.
Rows C1 and C2 come from a second reading of the revised plan, rows R8 to
R12 from the review of the bandwidth trim that the first transistor runs made
necessary, and row R13 from the review of the damping change that a start-up
run on the extracted OpampB made necessary. Rows R14 to R20 and R26 come from
the review of the signed-off circuit, and row R29 from the review of the
repaired one.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With k = 3 and OpampA faster than OpampB, OpampA's feedback factor in
       place is near 1 and its loop holds OpampB's closed-loop pole. Two-pole
       op-amps gave 14 deg (4 MHz) and -2 deg (1 MHz), so the 1 MHz range
       oscillates.
     - high
     - k = 1, OpampB about six times faster than OpampA, every Miller
       capacitor switched with the range. The macro-model loop gate must show
       55 deg at nominal GBW and 45 deg with each GBW at 0.7 or 1.3 of nominal.
     - ``make check-model`` (loop budget); stability bench rows pm_opampa,
       pm_opampb, pm_opampc, pm_outer, pm_cmfb in both ranges.
   * - R2
     - A 1 MHz part switched on one plate only hangs from its op-amp output in
       the 4 MHz range. OpampB's load grows from about 8 to 40 pF and holding
       its margin costs more than 2 mA.
     - high
     - Series switch on both plates (NMOS on the quiet side, transmission gate
       on the op-amp side) and a park switch to vcm on both plates, in
       tia_switch.
     - supply and stability benches with every bank netlisted parked.
   * - R3
     - At k = 3 OpampC swings about 290 mV per side at 1.08 V, beyond its
       250 mV, with OpampB's offset on top.
     - medium
     - k = 1 brings OpampC to about 100 mV. The compression bench prints each
       op-amp's peak output.
     - compression rows, nominal and mismatch, at 1.08 V.
   * - R4
     - rppd and MIM at the fast corner and -20 C raise the RC bandwidth by
       24.5 %, at the slow corner and 85 C lower it by 18 %. A typical of
       4.08 MHz becomes 5.09 MHz at fast_cold.
     - medium
     - The typical was first centred at 3.86 MHz and 0.965 MHz. That could
       not hold the window over the corners, so C_IN is now trimmed at
       27 C and 1.20 V for each die (R8 to R12), which takes out the process
       and passive spread and leaves the temperature and supply drift.
     - bw_1m and bw_4m at every corner after the trim search; the crossing
       runs of make crossings (the record Crossings).
   * - R5
     - Start-up measured against each output's own final value, so a CMFB or
       class-AB loop latched at a rail passed at once.
     - medium
     - settle_us counts until every op-amp output common mode is within 20 mV
       of vcm and the differential output within 25 mV of zero, and is the
       whole run after the ramp when that never happens. The ramp runs with
       iref before and after the supply.
     - startup row; read-out test of an output latched at a rail.
   * - R6
     - The range controller raised ready 2 us after reset while start-up may
       take 10 us, and no run measured the settling after a range change.
     - medium
     - Reset holds ready low for at least 200 clocks; a range-change run at
       slow_hot sets the settle counts.
     - The range-change run at slow_hot with tia_ctrl in the loop and the
       function bench's tone and blocker of the 4 MHz range flowing (make
       range-change on commit 5180edc, the record Settling after a range
       change) measured at most 1.002 us into the 1 MHz range and 0.236 us
       into the 4 MHz range, against settle counts of 8 us and 2 us. The
       logic bench (row logic_bench, in CI) reads that record and fails when
       a count does not exceed it or when reset holds ready low for less than
       200 clocks or 10 us; tia_ctrl holds it for 256 clocks (12.8 us). The
       function bench powers up through reset at every corner. Not covered:
       the other corners, the 1 MHz range's tone, and a change during an
       overload.
   * - R7
     - Compression was measured against the 20 uA tone without the blocker,
       so compression that the tone causes on its own went unseen.
     - medium
     - The reference is a 2 uA tone alone at the same frequency.
     - compression rows; read-out test of a tone that clips on its own.
   * - C1
     - The plan damped the biquad poles to a Q of 1.26, removing the notch that
       the requirement places at three times the bandwidth. With Q = 1.26 the
       4 MHz range gave 29 dB at 12 MHz, passing the 25 dB rows as a plain
       low-pass filter.
     - medium
     - The biquad poles are restored as nearly undamped. The finite GBW of
       OpampB and OpampC enhances the Q of the two-integrator loop, so R1 is
       17.4 kOhm (a design Q near 4) and R2 = R3 are 14 % under their ideal
       value, which puts the notch at 2.84 and 2.95 times the nominal
       bandwidth (4 and 1 MHz ranges, typical schematic run). Cf, C_IN, R4 and
       R5 are refitted for finite GBW. The ac bench prints the notch frequency
       over the nominal bandwidth and the notch depth.
     - ac bench figures notch_ratio and notch_depth_db, held by the project's
       rows notch_position and notch_depth in both ranges.
   * - C2
     - The extracted OpampB was checked only for its own margin. Parasitics
       that lower its GBW move its closed-loop pole into OpampA's loop, where
       OpampA's margin, the bandwidth or the compression can fail with every
       block row still passing.
     - medium
     - OpampB's layout key in the TIA configuration makes every bench of every
       row run on the extracted OpampB (capacitance only, parallel fingers
       merged into multiplied devices, which signoff matches against the
       schematic).
     - Every row of signoff/tia.toml, reported as extracted, at every corner
       and in both ranges; signoff/opampb.toml for DRC, LVS and OpampB's own
       margin.
   * - R8
     - The fast die picks about 1.25 times the first C_IN at its 27 C trim,
       where the 1 MHz outer loop (37.5 deg) and OpampA (44.2 deg) were already
       under 45 deg at fast_cold, and the trim units put part of C_IN behind
       switch resistance in the 4 MHz range for the first time.
     - high
     - The loops must hold at the searched code at every corner and with the
       code forced to its top at fast_cold and its bottom at slow_hot, in both
       ranges. OpampB is sized by the GBW_B / (1 + k) rule for k up to 1.35.
     - stability rows at every corner; the project's rows pm_*_top_code
       (fast_cold, code 15) and pm_*_bottom_code (slow_hot, code 0); the
       macro-model loop gate at both end codes with the GBW spread
       (``make check-model``). The GBW and crossovers measured in place
       (the document Loops in place) show that the GBW_B / (1 + k) rule is not met in the
       4 MHz range: OpampB's GBW over 2.35 is 1.32 to 1.44 times OpampA's
       crossover there (2.75 to 3.28 in the 1 MHz range), and OpampB's GBW is
       2.7 to 2.9 times OpampA's there, not six (8.1 to 8.9 in the 1 MHz
       range). Every margin still holds, OpampB's lowest at 56.0 deg (ff
       transistors with wcs passives at -20 C, 4 MHz, in
       signoff/tia_crossing.toml).
   * - R9
     - The first circuit's MIM is 0.333 mm2 and the trim's top code adds about
       47 pF per side, over the 0.35 mm2 area budget before any device.
     - medium
     - The area budget is 0.5 mm2, with OpampA's Miller bank as the first place
       to save MIM.
     - OpampB's layout area (signoff/opampb.toml) and the MIM sum of the
       netlists, both in the datasheet (section Layout and area).
   * - R10
     - One production code for both ranges, while the same C_IN factor moves
       the ranges differently, so the benches ran codes that the silicon would
       not have.
     - medium
     - A trim word for each range. The 4 MHz units serve both ranges, and the
       1 MHz units add to them only while sel1m is high, so each range has its
       own 4-bit code on the same pins trim0 to trim3.
     - trim_headroom in both ranges; the search runs in each bench's own
       range. tia_ctrl applies the selected range's word, and its logic bench
       (row logic_bench) checks the word on the trim pins after every range
       and word change.
   * - R11
     - After a 27 C search with half a step left, the drift to 85 C and -20 C
       leaves about 12.5 % of error, so 10 % after the trim could not hold, and
       a search at the corner's supply would hide what production sees.
     - medium
     - The budget after the trim is 15 %. The search runs at 27 C and 1.20 V
       with the corner's process, passives, reference and mismatch sample; the
       bench then runs at the corner's supply and temperature.
     - bw_1m and bw_4m at every corner and in every mismatch sample, with
       trim_code printed by every bench.
   * - R12
     - A search shared by every bench found no -3 dB point in the start-up
       bench, whose supplies ramp from 0 V, and would leave its excitation in
       the stability bench's injection runs.
     - medium
     - The search carries its own 1.20 V supplies (the ramped sources carry a
       steady value too), its own excitation, and ends with a reset of the
       circuit that restores the corner's supplies and temperature and removes
       the excitation. It fails when it finds no valid -3 dB point.
     - tests/test_search.py (the search fails on an unpowered circuit); the
       startup and stability rows with the search in place.
   * - R13
     - The notch needs nearly undamped biquad poles, so the outer loop's gain
       is about 19 dB where its phase turns through 180 deg: the loop is
       conditionally stable. A 300 pC input pulse (1 mA for 300 ns)
       saturated OpampA, and the 4 MHz biquad with R1 = 17.4 kOhm then held a
       rail-to-rail oscillation near 6.4 MHz that never ended (kick runs of
       2026-12-23, typical, schematic and extracted OpampB; a 30 pC pulse
       did it too in a run that started from rest); the start-up run on the
       extracted OpampB (startup bench, typical, 2026-12-23) never settled
       for the same reason.
     - high
     - R1 is 10.7 kOhm in the 4 MHz range and stays 17.4 kOhm in the 1 MHz
       range, where the op-amps add less lag and the notch at slow_cold needs
       the higher Q. 13 kOhm recovered at the locked corners but not at the
       crossing of ss transistors with bcs passives at 85 C. The biquad
       capacitors are re-centred for the notch window. Diode clamps across C1
       or C2 and twice the output current in OpampC were tried and did not
       stop the oscillation.
     - the project's row overload_recovery (overload bench, a 30 pC and a
       300 pC pulse, every corner, both ranges); the startup row;
       notch_depth and notch_position; signoff/tia_crossing.toml, which
       holds the notch depth, the start-up and the overload recovery at the
       two crossings where the damping is tightest.
   * - R14
     - R1's short was driven by park1m, so tia_ctrl's reset and break state
       (sel1m and park1m low) gave the 4 MHz capacitors 17.4 kOhm. At ss, bcs
       passives, 85 C and 1.08 V with every pin low, a 30 pC pulse left a
       6.5 MHz limit cycle of 2.1 V peak to peak on OpampB that never ended.
     - high
     - R1's short follows a local inverter of sel1m in the top netlist, so
       every state with the 1 MHz capacitors disconnected has the 4 MHz
       damping. tia_ctrl resets to the parked 4 MHz state (sel1m low, park1m
       high, trim 0).
     - row overload_recovery_reset (overload bench with reset_pins = 1: every
       pin low, entered from the 1 MHz range's state, then tia_ctrl's reset
       state, a 300 pC pulse in each, every corner); the same
       row at the crossings (crossing_overload_recovery_reset), with the
       planted fault r1_short_on_park.patch; the function bench, which powers
       up from a discharged circuit with tia_ctrl in reset; logic_bench and
       logic_reset.
   * - R15
     - OpampB's class-AB replica string left its sink 56 mV of Vds against a
       Vdsat of 130 mV at ss, 1.08 V, -20 C; its CMFB tail was in triode
       there and at slow_hot, its input tail had 21 mV to spare and its pair
       wells sat on vdd. The quiescent current per side spread from 256 uA
       (slow_cold) to 888 uA (fast_cold) against 616 uA at typical, and
       nothing guarded the bias.
     - medium
     - The PMOS replica is a regulated string (a pass NMOS under it, set by
       a small loop so that a quarter copy carries 10 uA), the NMOS replica
       and the mirrors run at lower density, and the input and CMFB pairs'
       wells sit on their tails. OpampB is redrawn from the sizes of its
       netlist, DRC and LVS clean.
     - operating-point bench (settled by a transient) and its rows
       gain_opampa_dc, gain_opampb_dc, gain_opampc_dc (60 dB) and iq_opampb
       (0.6 to 1.6 of typical) at every corner and at the two crossings;
       signoff/opampb.toml.
   * - R16
     - At slow_hot, 4 MHz, code 1 the response read 80.92 dBOhm at 100 kHz
       and 82.07 dBOhm at 2.04 MHz, 1.15 dB of peaking over the gain window's
       edge, which the 100 kHz row never sees.
     - medium
     - Cf carries 0.63 of the A(s) pole (2.27 pF, 7.8 pF in the 1 MHz range)
       and OpampA's 4 MHz Miller capacitor goes from 9.1 to 7.9 pF, so its
       GBW keeps its share of the pole at the slow corners.
     - row peaking (ac bench, 0.5 dB or less, every corner, both ranges).
   * - R17
     - The slow die's search picked code 1 and the fast die's 12, and the
       headroom row read the four corners only.
     - medium
     - C_IN's fixed part is one step lower in both ranges (1.865 pF and
       6.34 pF a side), so the codes come out near 2, 7 and 13.
     - rows trim_headroom and trim_headroom_mismatch (the 20 samples of the
       offset bench at slow_cold, both ranges).
   * - R18
     - OpampA's Miller units (9.13 pF), C1 and C2's 1 MHz parts (8.96 pF) and
       C3's (8.39 pF) exceeded the kit's 8 pF cap_cmim cell, and only the
       C_IN banks had bottom-plate loads.
     - low
     - Every cap_cmim instance is 8 pF or less (split into equal units), and
       every driven plate carries its capacitance to substrate, about 0.5 %.
       The C_IN banks are built from MIM unit arrays that repeat their units,
       each with its own plate load.
     - the netlists (circuits/); the MIM sum in the datasheet reads them
       through the unit arrays; the whole channel's LVS when it is drawn.
   * - R19
     - The NMOS in OpampA's 1 MHz Miller branch had 66 mV of overdrive at
       slow_cold (581 Ohm against the 1.69 kOhm nulling resistor), so the
       zero moved over the corners.
     - low
     - A PMOS beside that NMOS, from its own inverter, gives the branch full
       gate drive (45 to 233 Ohm over the corners), and the 1.64 kOhm nulling
       resistor counts it.
     - pm_opampa rows at every corner and at both end codes.
   * - R20
     - The range-change record ran with no input signal and showed 0 to
       0.195 us of settling, so any count of four clocks would have passed,
       and R6 called the counts covered.
     - medium
     - The range-change run carries the function bench's tone (20 uA at
       1 MHz) and blocker (100 uA per side at 14 MHz); its read-out takes the
       differential output less its steady response, fitted at both
       frequencies over each segment's last 4 us.
     - make range-change (the record Settling after a range change), read by
       the logic bench; see R6 for what the run covers.
   * - R26
     - With reset raising park1m, an asynchronous reset in the 1 MHz range
       closed the park switches 1.0 to 1.8 ns before their series switches
       opened.
     - low
     - tia_switch makes its park gates from park1m and its own series gate
       line (nor, then two inverters), as tia_trim does.
     - row reset_break_before_make (benches/reset_switch.sp, every corner).
   * - R29
     - The model bench's block decks solved every operating point from
       nothing. At slow_cold in the 4 MHz range OpampC's deck spent 483 s in
       gmin and source stepping, both failed twice, and ngspice fell back to
       a transient operating point. The noise analysis ran at a false point:
       OpampC's input noise read 196 nV/rtHz and the model's noise 264.5 nA,
       against 7.8 nV/rtHz and 22.4 nA from a true one.
     - medium
     - Each block deck (probes, the three op-amps, the swing sweeps) first
       settles its own DC circuit by a transient from zero and takes node
       sets from its end. The deck proper must then find every operating
       point by plain Newton, and any stepping or transient operating point
       in its log fails the bench. The swing sweeps start at zero drive.
     - model_agreement at every corner (no block deck steps there); unit
       tests of the settled read-out, the node sets, the stepping check and
       the joined swing sweeps.
   * - R31
     - benches/reset_switch.sp copied Cf's 1 MHz part (64.5 um, where the top
       netlist had 60.66 um) and loaded the pins with one C_IN unit instead of
       the bank; the crossings and compression convergence records named
       commits whose trees were dirty, and the README and datasheet showed a
       run from before the repairs.
     - low
     - The reset testbench instantiates the TIA's own passive network
       (tia_network of circuits/tia.sp) with every signal net at vcm and
       reads one switch of each bank. Every generator of doc/ refuses
       uncommitted changes outside the documents, and checks its run: a
       sim run against the commit stamped when it started, a sign-off run
       against its inputs and its committed record.
     - row reset_break_before_make; tests of the records' stamps and run
       check; the documents regenerated from the final tree.
   * - R33
     - The extracted OpampB renames every device, swaps drain and source,
       adds dummies and flattens tia_switch, so a list of instance names or
       a device-by-device margin reads dummies and open switches as faults.
     - medium
     - The bench finds signal-path devices by model, gate net and channel
       nets; dummies (drain on source), range switches (gates on sel1m,
       park1m or selm, or nets of a flattened switch) and the listed triode
       bias devices are left out, and the count of distinct devices is
       checked for each op-amp.
     - tests of the finder on the three schematics, on the extracted OpampB
       against its schematic, and on a small extracted-style case; the
       operating-point bench prints each op-amp's least margins (head and
       saturation), which get their rows with the headroom repair.
   * - R36
     - The datasheet gave the model's 1 dB interferer levels as the circuit's;
       OpampA's fold branches starve first, by 300 uA per side.
     - medium
     - Documents call those levels the model's.
     - a 300 uA compression run, slow corners, not a row.
