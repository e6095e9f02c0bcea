Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan, the locked limits, the source papers and the PDK
model files. They worked by hand calculation and ran no simulation. The table
keeps each finding with its failing case, the fix, and the test or run that
covers it. "CI" means the bench runs in every ``signoff run`` at the corners
named, on the extracted core. Runs that belong to later work are marked
*not yet run*.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case in the reviewed plan
     - Severity
     - Fix
     - Test or run
   * - The Miller capacitor limits every driver event
     - With Cc at 15 pF and a 6 uA tail, Cc can only move at 0.4 V/us. The
       pull-up lifts stage1 until M10 sinks its current, and stage1 then
       returns on the 2dI of the dead band edge, which takes 5 to 10 us.
     - blocker
     - Cc is 5 pF (cap_cmim, four 29 um squares) with a 51 kohm rppd Rz. The
       Miller hold keeps miller at rest while the pull-up conducts (see the
       relief findings below).
     - settle bench in CI at all five corners, printing rise_us, fall_us,
       stage1_rise_peak_mv, stage1_fall_mv and sink_peak_ma; extracted, the
       rise takes at most 3.19 us and the fall 3.42 us (ss_hot)
   * - The ladder, not 100 pF, sets the phase margin
     - With Cc at 15 pF the ladder acts as about 570 pF at a 270 kHz
       crossover and leaves about 40 degrees.
     - blocker
     - The small Cc of the first finding with Rz on the 100 pF output pole.
     - stability bench in CI at all five corners, both loads, input at 0.2,
       0.85 and 1.5 V, margin at every unity crossing; extracted, at least
       56.7 degrees lumped (ss_cold) and 82.6 degrees into the ladder
       (ff_hot)
   * - A driver's step across the first ladder resistor overruns the window
       between the comparators
     - A 2 mA pull-up lifts the near end by 0.2 V across the first 100 ohm
       and trips the other comparator. With inverters between node and gate
       the drivers act as relays and can chatter.
     - major
     - Each comparator node drives its driver's gate directly. A lock-out
       device in each comparator (no static current) holds one gate off
       while the other driver conducts. The drivers carry source
       degeneration, and the discharge dI is 33% of kI/2.
     - settle and function benches in CI print the charge through the
       opposite driver (opposite_rise_pc, opposite_fall_pc,
       opposite_charge_pc); the function bench has steps from 20 mV to full
       scale both ways and runs at all five corners; extracted, the largest
       opposite charge is 0.15% of a line's C dV (ff_hot), held by the row
       cross_conduction
   * - The 10 Mohm beside the reference sink raises every bias by a quarter
     - The diode carries about 1.26 uA, not 1 uA, and the channel would draw
       about 37.5 uA against the planned 32 uA.
     - major
     - Every ratio is set from the real 1.26 uA.
     - quiescent bench in CI at tt, printing ref_diode_ua beside supply_ua
       (1.26 uA and 31.9 uA, extracted)
   * - The input pair has no headroom at 0.2 V with its bulk at its source
     - The pair's Vsd is -0.05 V at tt and -0.15 V with slow NMOS and fast
       PMOS.
     - major
     - The pair's bulk is at vdd.
     - offset bench in CI at all five corners, printing pair_vsd_v at 0.2 V
       and tail_vsd_v at 1.5 V, and at the nine crossings of
       ``make crossings``, sf at 3.0 V and both temperatures among them
   * - The model had no stage1 state and compared only the rise
     - The planned model gives about 3 us where the reviewed circuit takes 7
       to 11 us, and could pass gray levels that the transistors leave a
       dead band high.
     - major
     - Stage1 becomes a model state, and the model bench prints both edge
       errors.
     - model bench in CI at all five corners, printing rise_error_pct and
       fall_error_pct against the transistors' settle deck on the extracted
       core; at most 1.22% on the rise (ff_cold) and 2.72% on the fall
       (ss_hot). The function bench's 16 levels are not compared one by one
       with the model; the model's 256 gray lines are judged on their own
       (gray_error_mv)
   * - The stated areas miss the 1.2 mV offset target
     - A 40 um2 pair and a 40 um2 load mirror give 1.27 mV.
     - minor
     - The pair is 160 um2 a device (160u/1u) and the load mirror 60 um2
       (6u/10u).
     - offset bench in CI, 40 mismatch samples at tt (sigma 0.68 mV,
       extracted)
   * - The dI margin counted only the comparator copies
     - The inn branch also carries the tail's error and half of the load
       mirror's, so dI at 15% is only 4.9 sigma.
     - minor
     - The trips were measured over mismatch. The charge dI is then 10% of
       kI/2 (nine units against a copy at k = 0.55) and the discharge dI
       33% (five units against a half-scale copy).
     - aux_static bench in CI at ff_hot with 30 mismatch samples (at most
       0.0025 uA, extracted), and the trip sweep of ``make trips`` over 40
       samples at tt and ff_hot (doc/trips.md)

   * - M10 fights the pull-up on every full-scale rise
     - Settle bench, tt: the pull-up peaks near 2 mA and M10 at 1.21 mA. Of
       the pull-up's 2.0 nC, 1.1 nC goes through M10, stage1 peaks 0.27 V
       above rest and walks back for 1.5 us, and the rise takes 3.42 us.
     - major
     - A Miller hold in the charge comparator. While the pull-up conducts, a
       transconductor fed by a copy of the pull-up holds miller at a replica of
       M10's rest voltage, from both sides.
     - settle bench in CI at all five corners, rows stage1_rise_peak,
       m10_rise_charge and supply_rise_charge (limits 150 mV, 0.2 nC and 1.4);
       extracted, at most 139 mV (ff_hot), 0.024 nC (ff_cold) and 1.21
       (ff_cold), and the rise at tt 2.68 us; also the crossing runs
   * - A fixed copy of the pull-up current cannot return Cc's charge at every
       corner
     - Miller must lose Cc dV = 6.5 pC less I T from the first stage, and T
       moves with the corner. Stage1 also steps by Rz I when the first stage
       starts or stops slewing.
     - major
     - The hold is fed back on miller, so its current follows what Cc needs.
       Its tail is a 1.5u copy of the pull-up, so it is off at rest and adds only the
       0.76 uA of its replica branch. A one-sided sink, a switched tail and a
       hold on stage1 were tried first and are kept as failure notes.
     - settle bench at the five corners and the nine crossings, function bench
       opposite-driver charge
   * - The model had neither Rz's node nor the relief
     - With stage1 as the only state the model cannot show the step through
       Rz or the walk back, which alone is 18 to 22% of the rise.
     - major
     - Stage1 and miller become model states, with the hold's current taken
       from a block simulation.
     - model bench in CI at all five corners; the hold's current against
       the error and miller is one of its block sweeps, and the model's rise
       is within 1.22% of the transistors' at every corner
   * - The extracted core breaks the device probes
     - The settle bench read M10 through a device probe, which a flat
       extraction renumbers. The wire loads would also appear in the LVS
       reference only.
     - major
     - M10's source has its own pin (vss_sink) with a 0 V source in the
       bench, no figure rests on a device probe, and the cap_cpara loads left
       the leaf schematics when the core was drawn.
     - whole ``signoff run`` on the extracted core, every settle figure printed
   * - The crossing runs left out fast and hot at low supply
     - The specification names this crossing and the plan ran ff only at
       3.6 V.
     - minor
     - ff at 3.0 V and 85 C with bcs passives joins the crossings, nine in
       all.
     - ``make crossings`` (doc/crossings.md)
   * - Cross conduction was printed but gated nothing
     - Function bench, ff_hot: a 0.27 V fall let the pull-up conduct 1.4 pC,
       and no row would fail if that grew.
     - minor
     - The charge through the opposite driver is held at 1% of each line's
       C dV as the row cross_conduction at every corner. The drivers carry
       source degeneration and the discharge dI is 33% of kI/2.
     - function bench in CI at the five corners, and the crossing runs
   * - Every deck repeats the supply, reference, DAC and ladder
     - Seven decks carried the same lines.
     - minor
     - One fixture, benches/channel.spice, included by every deck.
     - none, a matter of structure

The reviewers also worked these cases and found them sound: the comparators
copy the right branch and trip the right driver, the DAC source into the
pair's gate adds only a few ns, feedback from the near end suits the far-end
rows, power-up from a supply ramp has no latched state, the off driver leaks
about 10 nA at 85 C, M10 stays saturated at 0.2 V out, and a full-scale step
trips a comparator in about 50 ns.
