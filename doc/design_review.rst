Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan, the locked limits, the source papers and the PDK
model files. They worked by hand calculation and ran no simulation. The table
keeps each finding with its failing case, the fix, and the test or run that
covers it. Later reviews added the rest: one of the plan for the upper-half
channel and standby mode, one of the signed-off lower channel, one of the
upper channel on its schematic, and one of the plan for the fast-edge relief. "CI" means the bench runs in every ``signoff run`` at the corners
named, on the extracted core for the lower channel and on the schematic for
the upper channel. Runs that belong to later work are marked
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
   * - A literal mirror leaves the NMOS pair without headroom at the top of
       the upper range
     - Input at vdd - 0.2 V. A 160u/1u NMOS pair under a 6u/10u PMOS load
       leaves the inn device at -0.13 V of Vds at tt and -0.24 V at ss_hot
       (operating point, kit models).
     - blocker
     - The upper channel is sized from its own equations: a 15u/4u PMOS load
       (Vsg near 0.92 V) under an 80u/4u NMOS pair, with the comparator
       copies keeping k.
     - upper offset bench in CI at the five corners, row inn_headroom (at
       least 0.15 V); schematic, at least 0.27 V (ss_cold); the fs crossings
       in ``make crossings``
   * - Clamping stage1 on standby entry moves the held column through Cc
     - Output at 0.85 V, then standby: Cc's 3.0 pC comes from the column and
       moves the far end by 4.4 mV at tt.
     - major
     - Stage1 is cut from Rz before it is clamped, or the output device is
       turned off in its source path.
     - *not yet run*: standby mode is not built
   * - An opened reference pin against the bench's ideal sink breaks the
       standby current
     - The ideal sink drives the opened pin toward -10 V, and about 0.33 uA
       flows against a budget of 10 nA.
     - major
     - The standby benches take the reference from a kit mirror with real
       compliance, and the datasheet states iref's range.
     - *not yet run*: standby mode is not built
   * - On the upper channel the agreement row checks the easy edge
     - The locked agreement row compares the rise, which M10p drives in the
       upper channel, while the hold, the narrow dead band and the comparator
       node act on the fall.
     - major
     - Both configurations hold model.fall_error_pct at 15% at every corner
       (row model_fall_agreement). The model takes the channel's polarity
       and is built from block simulations of each channel's own core.
     - model bench in CI at the five corners on both channels; the fall
       within 3.26% (lower, extracted) and 6.42% (upper, schematic), the
       rise within 2.20% and 2.75%
   * - A type swap at the same W/L makes the upper hold's enable about 2.5
       times stronger
     - A mirrored 1.5u/0.45u NMOS enable would carry about 1.27 times the
       current of the enable that broke the lower supply-charge budget.
     - minor
     - The upper enable is sized from its own current: 14u/1u in series with
       a 60u/1u limit on nbias, so the hold's tail is bounded at the fast
       corners.
     - upper settle bench in CI at the five corners, rows supply_fall_charge
       and stage1_fall_peak; schematic, at most 1.03 (ff_cold) and 5.8 mV
       (ss_hot); the ff crossings with wcs passives in ``make crossings``
   * - The README's first command fails on a fresh clone
     - ``make sim`` on a new clone stopped with "there is no file
       build/buffer_core.gds".
     - major
     - ``make sim`` builds what its configuration needs, the layout for the
       lower channel and the netlists for the upper (``CHANNEL=high``).
     - ``make sim`` on a fresh clone with an empty HOME (exit 0, rise
       2.68 us at tt, extracted)
   * - The Miller hold is a feedback amplifier whose stability is shown
       nowhere
     - The hold is a follower that drives miller, loaded by Cc and Rz, and is
       enabled on every full-scale edge, but no bench breaks or steps its
       loop.
     - major
     - A hold bench wires the five leaves with miller split between the
       hold's port and Rz, Cc, enables the hold from a source, and takes the
       worst margin over three levels, two enables, a steered and a
       balanced input and two loads (row hold_phase_margin, at least 45 deg).
     - hold bench in CI at the five corners on both channels, the hold
       enabled from either edge's node; schematic leaves, at least 77.5 deg
       (lower, ff_cold) and 85.4 deg (upper, ff_cold) and 86.0 deg (upper,
       ff_cold)
   * - The auxiliary driver loop oscillates into a lumped load
     - Into 680 pF lumped on a 100 kHz triangle the lower channel settles
       into a relay oscillation of out - in between -46 and +41 mV near
       2 MHz (extracted, tt).
     - major
     - The slow edge's comparator node carries a long diode in both
       channels (0.5u/10u), so its driver is proportional, not integrating.
       Loads between 100 pF and 680 pF still ring and stay open.
     - ramp bench in CI at the five corners on both channels, row
       ramp_tracking (at most 2.6 mV); lower at most 2.45 mV (ff_hot,
       extracted), upper at most 2.06 mV (ff_hot, schematic); copies of the
       ramp deck at 150 to 470 pF ripple up to 37 mV (lower) and 7.6 mV
       (upper) at ff_hot, listed as load_range in signoff/pending
   * - The upper ramp figure holds for two periods only
     - Continuing, the rise hold's enable node climbs and rising ramps into
       680 pF lumped fail 2.6 mV.
     - minor
     - Documents state the condition.
     - ramp deck copy, eight periods, tt and ff_hot, schematic
   * - The fast edge ends with its output device still over-driven
     - Full-scale step into the column: stage1 stands 90 to 130 mV (lower
       fall) and 190 to 250 mV (upper rise) from rest when the near end
       arrives, and the far end passes the level by up to 4.0 mV (lower,
       ss_hot, extracted) and 7.2 mV (upper, ss_hot, schematic).
     - major
     - The Miller hold is enabled from the fast edge's comparator as well,
       with its tail from a limit sized for the first stage's current plus
       Cc dVout/dt. The lower fall's enable hangs on for a few hundred ns
       after the pull-down lets go. The upper rise's enable is set by a
       full-scale pull-up and kept while it conducts, with a pair that
       aims near M10p's rest at the top of the range.
     - settle bench in CI at the five corners on both channels, row
       fast_edge_excursion (at most 1.3 mV); lower at most 0.55 mV
       (ss_hot, extracted), upper at most 0.75 mV (ss_hot, schematic); the
       crossings in ``make crossings``, at most 0.59 and 0.68 mV
   * - One driver's overshoot trips the other on the upper rise at ff_hot,
       and the model misses it
     - The near end overshoots 12.5 mV past the discharge trip, the
       pull-down peaks at 4.8 uA, and the model's rise at ff_hot is 49.7%
       off the transistors'.
     - major
     - The rise's hold keeps the near end inside the opposite trip. The
       model gives each hold an enable that follows its own node, from block
       sweeps and a recorded block step.
     - settle bench in CI at the five corners on both channels, rows
       opposite_driver_rise and opposite_driver_fall (at most 1 uA); at
       most 0.75 uA (lower, pull-up on the fall, ss_cold, extracted) and
       0.05 uA (upper, ff_cold, schematic); model_agreement met at every
       corner on both channels
   * - The upper fall keeps 0.1 us of its 4.0 us aim at the slow hot crossing
     - ss, 3.0 V, 85 C with bcs passives: the hold lets go as the
       proportional gate node decays, and the fall takes 3.90 us.
     - minor
     - The discharge trip moves nearer zero (dI about 8%, copy 7.65u/4u
       against 11 units, 5.5 sigma from zero at tt), so the fall's hold
       lets go close to the level.
     - ``make crossings``, upper fall at most 3.04 us (sf at 85 C) and
       3.03 us at the slow hot crossing, schematic; ``make trips``
   * - A 1.3 mV far-end row on the slow edges fails before any change
     - The slow edges pass the level by up to 1.93 mV (lower rise) and
       2.64 mV (upper fall) at ss_hot, and no planned change acts on them.
     - blocker
     - The 1.3 mV row holds the fast edges only. The slow edges' excursion
       is printed with no row.
     - settle bench in CI, figures far_rise_excursion_mv (lower, at most
       1.15 mV, ss_cold, extracted) and far_fall_excursion_mv (upper, at
       most 1.77 mV, ss_hot, schematic)
   * - An auxiliary driver cannot carry the fast edge alone, and the hold
       holds miller, not stage1
     - The lower pull-down alone would take 2.7 us for the column's charge;
       seven times its size rings with the first 100 ohm near 20 MHz.
     - major
     - The hold returns Cc's charge only. The output device carries the
       edge, and the drivers keep their sizes and degeneration.
     - settle rows in CI at the five corners on both channels; hold bench
       with the fast edge's direction
   * - A diode on the lower charge node starves the lower hold's enable
     - A 0.5u/10u diode on up_gate puts a 1.5u/0.45u enable some 5 mV past
       the pull-up's trip, so the hold tapers as the error closes.
     - major
     - The lower hold takes the upper's set: an 80u/1u limit on pbias,
       16u/0.45u enables, a follower on up_gate and a 1 pF hang, and an
       18u pull-up for the node's smaller swing.
     - settle bench in CI, rows settling_rise_aim and supply_rise_charge;
       at most 3.16 us (ss_hot) and 1.01 (ff_hot), extracted; 1.005 at ff
       with wcs passives at -20 C in ``make crossings``; model_agreement of
       the lower rise within 2.20%
   * - A tail that grows during the step reads as error to both comparators
     - Growth proportional to the error at 2/3 takes the narrow trips to
       4.4 and 6.1 mV, below five sigma.
     - major
     - Dropped from the plan.
     - none, not built
   * - The upper tail cannot go back to 30 units alone
     - At 30 units the charge copy falls below its 8-unit reference and the
       pull-up conducts at rest.
     - minor
     - Tried with references of 6 and 9 units: the fall took 3.12 us at tt
       against its 3.0 us aim, so the tail stays at 40 units.
     - failure note "The upper tail at 30 units misses the typical fall
       aim" (settle bench, schematic, while designing)

The reviewers also worked these cases and found them sound: the comparators
copy the right branch and trip the right driver, the DAC source into the
pair's gate adds only a few ns, feedback from the near end suits the far-end
rows, power-up from a supply ramp has no latched state, the off driver leaks
about 10 nA at 85 C, M10 stays saturated at 0.2 V out, and a full-scale step
trips a comparator in about 50 ns.
