Design review
=============

The plan was read against the requirements with hand calculation and small
macro-models of the half circuit, looking for faults in normal operation, at the
limits and at mode changes. Each row below is a case that failed in the plan as
first written, the fix that the design now carries, and the run that covers it.
Rows C1 and C2 come from a second reading of the revised plan.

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
     - The typical is centred at 3.86 MHz and 0.965 MHz within 2 %.
     - bw_1m and bw_4m at every corner.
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
     - not built yet: the controller and its bench are on the pending list.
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
     - Once OpampB is drawn, its layout key in the TIA configuration makes
       every bench of every row run on the extracted OpampB.
     - not built yet: the OpampB layout is on the pending list.
