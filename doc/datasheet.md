# column_buffer_low

column_buffer_low is one channel of the lower-half column driver of a TFT-LCD source driver, on IHP SG13G2 sg13_hv devices at 3.3 V. It takes a gray level of 0.2 to 1.5 V from the DAC and drives it into one column, a 1 kohm and 680 pF line read at its far end, settling there to 2.6 mV within 5 us while the whole channel draws at most 40 uA at rest. The output is class AB. A unity-gain two-stage Miller amplifier holds the level at rest and closes the last millivolts, and two transient-sensing current comparators switch in an auxiliary pull-up or pull-down only while a step is under way. The channel has no clock and no digital block, so there is nothing to reset or program.

The channel is buffer_core with its inverting input tied to the output and its driver pins on the channel supplies. buffer_core is the block that is drawn.

## Pins

| column_buffer_low | buffer_core | direction | what it is |
|---|---|---|---|
| in | inp | input | gray level from the DAC, 0.2 to 1.5 V |
| (tied to out) | inn | input | inverting input of the amplifier |
| out | out | output | near end of the column, fed back to inn |
| iref | iref | bias | reference current, 1 uA drawn out of the pin by an external sink |
| vdd | vdd | supply | 3.0 to 3.6 V |
| vss | vss | ground | ground and substrate |
| (on vdd) | vdd_aux | supply | source of the auxiliary pull-up |
| (on vss) | vss_aux | ground | return of the auxiliary pull-down |
| (on vss) | vss_sink | ground | source of the output device M10 |

buffer_core brings out vdd_aux, vss_aux and vss_sink separately so that a testbench can measure each driver's current through a 0 V source.

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 3.0 to 3.6 V, 3.3 V typical |
| temperature | -20 to 85 C |
| reference | 1 uA sink on iref with 10 Mohm from iref to vss, so the bias diode carries about 1.26 uA |
| input | 0.2 to 1.5 V through the DAC's 20 kohm source resistance, 10 ns edges |
| load | the column, ten R-first sections of 100 ohm and 68 pF (1 kohm and 680 pF in all), read at its far end; of lumped loads only 100 pF and 680 pF are held (ramp_tracking), and the driver loops ring into lumped loads in between (signoff/pending, load_range) |
| line rate | 97.8 kHz, a new gray level every 10.225 us |

The results are judged at five corners.

| corner | process | vdd | temperature | resistors, capacitors, bipolars |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| ss_cold | ss | 3.0 V | -20 C | wcs |
| ss_hot | ss | 3.0 V | 85 C | wcs |
| ff_cold | ff | 3.6 V | -20 C | bcs |
| ff_hot | ff | 3.6 V | 85 C | bcs |

## Results

Every figure below is from the sign-off run `signoff run signoff/column_buffer_low.toml` of this revision, as listed in the README's results table, on the extracted (C-only) buffer_core or, for the two model rows, on the model built from it. The worst figure is taken over the five corners unless one corner is named in the row's limits. The specification's rows come first, then the stretch rows (which gate nothing) and the design's own budgets.

| row | what | limit | worst | corner | view | run |
|---|---|---|---|---|---|---|
| settling_rise | far end within 2.6 mV after a 0.2 to 1.5 V step | at most 5 us | 3.16 us | ss_hot | extracted | sign-off run, settle bench |
| settling_fall | the same after a 1.5 to 0.2 V step | at most 5 us | 2.58 us | ss_hot | extracted | sign-off run, settle bench |
| quiescent_current | whole channel at rest, input at 0.85 V | at most 40 uA | 31.9 uA | tt | extracted | sign-off run, quiescent bench |
| aux_static_current | auxiliary driver current at rest | at most 1 uA | 0.0029 uA | ff_hot, 30 samples | extracted | sign-off run, aux_static bench |
| offset_systematic | largest out - in over 0.2 to 1.5 V, no mismatch | at most 2 mV | 1.18 mV | ff_hot | extracted | sign-off run, offset bench |
| offset_sigma | sigma of out - in at 0.85 V, untrimmed | at most 1.7 mV | 0.60 mV | tt, 40 samples | extracted | sign-off run, offset bench |
| phase_margin_lumped | loop phase margin into 100 pF | at least 45 deg | 56.4 deg | ss_cold | extracted | sign-off run, stability bench |
| phase_margin_ladder | loop phase margin into the column | at least 45 deg | 82.6 deg | ff_hot | extracted | sign-off run, stability bench |
| gray_level_error | model, 256 gray levels at 97.8 kHz | at most 2.5 mV | 0.116 mV | ss_hot | model | sign-off run, model bench |
| function_typical | worst line error after a supply ramp, 16 lines | at most 2.5 mV | 0.090 mV | tt | extracted | sign-off run, function bench |
| function | the same at every corner | at most 2.5 mV | 0.129 mV | ss_hot | extracted | sign-off run, function bench |
| model_agreement | model against transistors, rise time | at most 15% | 2.20% | ss_cold | model against extracted | sign-off run, model bench |
| settling_rise_fast (stretch) | rise settling | at most 2.5 us | 2.83 us, missed | tt | extracted | sign-off run, settle bench |
| settling_fall_fast (stretch) | fall settling | at most 2.5 us | 2.43 us | tt | extracted | sign-off run, settle bench |
| output_noise (stretch) | far-end noise, 1 Hz to 1 MHz | at most 200 uV | 23.1 uV | ff_hot | extracted | sign-off run, noise bench |
| settling_rise_aim_typical (budget) | rise settling | at most 3.0 us | 2.83 us | tt | extracted | sign-off run, settle bench |
| settling_rise_aim (budget) | rise settling | at most 4.0 us | 3.16 us | ss_hot | extracted | sign-off run, settle bench |
| stage1_rise_peak (budget) | stage1 above rest after the pull-up trips | at most 150 mV | 2.4 mV | ss_hot | extracted | sign-off run, settle bench |
| m10_rise_charge (budget) | charge through M10 above rest on a rise | at most 0.2 nC | 0.0009 nC | ss_cold | extracted | sign-off run, settle bench |
| supply_rise_charge (budget) | supply charge of a rise over 680 pF times the step | at most 1.4 | 1.01 | ff_hot | extracted | sign-off run, settle bench |
| cross_conduction (budget) | charge through the opposite driver over a line's 680 pF times its step | at most 1% | 0.18% | ff_hot | extracted | sign-off run, function bench |
| fast_edge_excursion (budget) | far end past the final level after a full-scale fall | at most 1.3 mV | 0.55 mV | ss_hot | extracted | sign-off run, settle bench |
| opposite_driver_rise, opposite_driver_fall (budget) | peak of the pull-down on a rise, of the pull-up on a fall | at most 1 uA | 0.0035 uA, 0.75 uA | ff_cold, ss_cold | extracted | sign-off run, settle bench |
| hold_phase_margin (budget) | Miller hold's loop margin while either edge enables it | at least 45 deg | 77.5 deg | ff_cold | schematic leaves | sign-off run, hold bench |
| ramp_tracking (budget) | out - in peak-to-peak on a 100 kHz triangle into 100 pF, 680 pF and the column | at most 2.6 mV | 2.45 mV | ff_hot | extracted | sign-off run, ramp bench |
| model_fall_agreement (budget) | model against transistors, fall time | at most 15% | 3.26% | ss_hot | model against extracted | sign-off run, model bench |

Every row is met except the stretch row settling_rise_fast, which gates nothing. The two model rows come from the model bench, which builds the model at each corner from block simulations of the extracted core and runs the transistors' settle deck beside it. The line error of the function rows excludes the static offset, which offset_systematic holds.

buffer_core is 165.0 um by 125.15 um, 20,650 um² (buffer_core.area_um2 of `signoff run signoff/buffer_core.toml`, this revision).

![buffer_core as drawn](layout.png)

*Figure 1. buffer_core as drawn in Magic, with the PMOS source array folded into four rows along the top, the Miller hold's row under the mirror row, the hold's two hang capacitors in a column beside Rz and Cc's 2 by 2 array at the right. Run: `make picture` on build/buffer_core.gds, drawn view, this revision.*

## How it works

### Settling a gray level

At rest both comparators are off and the channel is a plain two-stage Miller amplifier in unity gain. A PMOS input pair (160u/1u, tail about 7.56 uA) with an NMOS mirror load drives stage1, the gate of the NMOS output device M10, whose pull-up is a PMOS source M9 of about 19 uA. The stage can therefore sink milliamperes but source only M9's current. Cc (5 pF) runs from the node miller to out, with Rz (50.9 kohm) between stage1 and miller.

When the DAC steps up, inp moves within a few ns and leaves inn behind. Each comparator compares a copy of the inn branch current of the pair against a PMOS reference of k(I/2 ± dI). Once inp is more than 7.5 mV above inn (at tt), the charge comparator's node (up_gate) falls and pulls the gate of the auxiliary pull-up down directly. A long PMOS diode on up_gate makes the node proportional, so the pull-up's current follows the copy's excess over the reference and tapers as the error closes instead of switching. In Figure 2 the pull-up passes 10 uA 50 ns after the edge and carries about 0.73 mA for most of the first microsecond at tt. While it conducts, a lock-out device in the charge comparator holds the pull-down off. The near end approaches the input from below and passes it by less than 2 mV.

Without help, Cc would spoil this. The output moves much faster than the first stage's current over Cc allows, so Cc would drag stage1 with it and M10 would sink most of the pull-up's current. The Miller hold prevents that. It is a transconductor whose output is miller and whose reference is a replica of M10 at rest, with its tail (17 to 23 uA over the corners, schematic, while designing) taken from a current limit on pbias. On a rise a PMOS follower on up_gate turns its enable on once the pull-up carries a few hundred uA, and the hold sinks Cc's current while the first stage's current flows in its tail, so miller stays at its rest value. In the sign-off run stage1 rises at most 2.4 mV above rest after the trip (ss_hot) and M10 takes at most 0.0009 nC above its rest current on a rise. The enable's gate is let go by a diode that recharges 1 pF, so the hold stays on for about 1 us after the pull-up lets go, while the far end closes the last of the dead band. At rest both enables are off and the hold costs only its 0.76 uA replica branch.

The far end lags the near end by the column's own RC, so the pull-up is not done when the near end arrives. Its current tapers from 0.73 mA to zero over the next microsecond as the far end catches up, and it is off by about 2.3 us after the edge (Figure 2, tt). The far end is within 2.6 mV at 2.83 us at tt, 1.44 times an ideal source's 1.964 us into the same column (sign-off run). The charge comparator's dead band is kept narrow (dI is 10% of kI/2) for this reason, because whatever is left of it is closed by M9's 19 uA and the pull-up's proportional tail.

A fall works the other way round. The discharge comparator trips 28.3 mV below the input and turns on its pull-down, but M10 itself sinks hard, peaking at 2.6 mA at the start of the fall at tt, and it carries the edge. The pull-down peaks at 0.33 mA. The same Miller hold, enabled through an NMOS sense on the pull-down's node, sources Cc's current into miller, so stage1 is near rest when the near end arrives and M10 does not drive the column past the level. Its enable hangs on a few hundred ns after the pull-down lets go (0.5 pF on a diode), because the first stage would otherwise wind miller up while the ladder still discharges through the near end. The far end settles in 2.43 us at tt and passes the level by at most 0.55 mV (ss_hot, fast_edge_excursion), against 4.0 mV before the hold acted on the fall (settle bench, extracted, sign-off run of the previous revision).

![near and far end on a full-scale rise and fall](plots/waves.png)

*Figure 2. Near end (out) and far end on the settle bench's stimulus (0.2, 1.5 and 0.2 V, 25 us each), at tt and ss_hot, with the DAC level. The middle panels give the far end's distance from its final value against the 2.6 mV band, and the lower panels the pull-up, pull-down and M10 currents. The settling times read from these waveforms (2.83 and 2.43 us at tt, 3.16 and 2.58 us at ss_hot) match the settle bench. Run: `make plots`, which runs `signoff sim build/plots/plots.toml waves --corner tt,ss_hot` (deck plots/waves.sp), extracted (C-only) core, this revision.*

Once every driver is off, the channel is a linear amplifier again. Its loop crosses unity at about 0.86 MHz into the column and about 2.7 MHz into 100 pF at tt, with 98 and 61 deg of margin (Figure 3). Rz places a zero on the output pole of the 100 pF case. Into the column the margin is wider, since near the crossover the column's first 100 ohm hides most of its capacitance from out.

![loop gain and phase at tt](plots/loop.png)

*Figure 3. Loop gain -v(out)/v(inn) with the loop broken at inn, drivers at rest, into the column and into 100 pF, input at 0.2, 0.85 and 1.5 V, at tt. The worst margins at tt are 97.6 deg into the column and 61.0 deg into 100 pF. Run: `make plots`, which runs `signoff sim build/plots/plots.toml stability --corner tt` (the stability bench's own deck, benches/stability.sp, and its phase_margin.py), extracted (C-only) core, this revision.*

The static error is set by the first stage. The pair's drains sit at M10's gate voltage on one side and at the mirror diode's on the other, and the long pair (1 um) keeps the resulting error small. The output sits 0.50 to 1.18 mV below the input over the input range and the five corners (Figure 4). Mismatch adds a sigma of 0.60 mV at 0.85 V (offset_sigma). The far-end noise is 20.5 uV rms from 1 Hz to 1 MHz at tt, and it includes the DAC's 20 kohm (Figure 5).

![offset against input level](plots/offset.png)

*Figure 4. Systematic offset (out minus in, equal at DC to far end minus DAC level) against the input level at the five corners, no mismatch. The largest magnitudes are 0.89 mV at tt and 1.18 mV at ff_hot, as in offset_systematic. Run: `make plots`, which runs `signoff sim build/plots/plots.toml offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` (deck plots/offset.sp), extracted (C-only) core, this revision.*

![output noise density](plots/noise.png)

*Figure 5. Output noise density at the far end, input at 0.85 V, 1 Hz to 1 MHz, at tt. Flicker noise dominates below a few kHz, the density lies between 25 and 31 nV/rtHz from 10 to 300 kHz, and the column rolls it off above. ngspice integrates it to 20.5 uV rms. Run: `make plots`, which runs `signoff sim build/plots/plots.toml noise --corner tt` (deck plots/noise.sp), extracted (C-only) core, this revision.*

### Power-up

Nothing in the channel latches, so it needs no reset and no power-up sequence. The function bench ramps the supply from 0 V with no initial operating point and then runs 16 lines at 97.8 kHz. Every line ends within 0.13 mV of its static level at every corner (function row). The hold's tail node has no DC path while both enables are off, so a DC sweep of the channel may not converge at ss_cold without a small shunt. The sign-off configuration sets rshunt to 1e12 ohm, which is 3 pA at 3.3 V.

### Small steps and the dead band

Each comparator trips once the input and the output differ by more than 2dI/gm1. At tt the pull-up trips 7.46 mV above the input (sigma 1.17 mV) and the pull-down 28.26 mV below (sigma 1.07 mV) over 40 mismatch samples, so the dead band of about 36 mV contains zero in every sample (Figure 6). A step smaller than the trip in its direction never turns a driver on, and the linear loop settles it alone. A rise of a few millivolts therefore moves on M9's 19 uA, and a fall of up to 28 mV on M10.

The two trips differ on purpose. On a small rise just above the trip, the pull-up still turns fully on, and its comparator needs tens of ns to turn it off again, so the near end overshoots. The discharge trip lies far enough below the input that such an overshoot does not fire the pull-down. The function bench steps from 20 mV to full scale both ways, and the largest charge through the driver that should stay off is 0.18% of a line's 680 pF times its step (cross_conduction, ff_hot).

![trip spread of both comparators](plots/trips.png)

*Figure 6. Trip voltages (inp minus inn at which the driver passes 1 uA) of both comparators over 40 fixed-seed mismatch samples at tt, with the mean (solid) and one sigma either side (dashed). The bench holds out at 0.85 V and stage1 at its rest value and sweeps inp. Run: `make plots`, which runs `signoff sim build/plots/plots.toml trips --corner tt --samples 40` (deck benches/trips.sp), extracted (C-only) core, this revision. doc/trips.md (`make trips`, extracted, this revision) gives the same means and sigmas.*

### Corners

The slowest corner is ss_hot. There the pull-up carries only 0.60 mA and stays on until about 2.5 us after the edge (Figure 2), the rise takes 3.16 us and the fall 2.58 us. The fast hot corner leaves the least margin on the design's own budgets, with the ramp into 680 pF lumped at 2.45 mV against 2.6 mV. At ff_hot the offset is largest (1.18 mV) and the pull-down's trip moves out to 32.3 mV below the input (doc/trips.md, extracted, this revision). The lumped phase margin is least at ss_cold (56.4 deg). The crossing runs of `make crossings` add nine combinations of opposite device types, skewed passives and the fast process at 3.0 V and 85 C. Every row holds there as well, the slowest rise being 3.03 us (fs at 85 C) and the largest fast-edge excursion 0.59 mV (ff at 3.0 V and 85 C), on the extracted core at this revision (doc/crossings.md).

### The model

The records too long for the transistors (256 gray levels) run on a Python model of the channel in `model/`, which the model bench builds at each corner from block simulations of the extracted core: the first stage's tail current and gm1, each comparator node's net current, capacitance and driver against its voltage, the hold's enables against each node and the hold against its enable and miller, a recorded step for the comparators' and enables' timing, M10 and M9 against stage1 and out, Cc, Rz and the node capacitances, the systematic offset and the noise density. In the sign-off run the model's rise is within 2.20% of the transistors' at every corner and its fall within 3.26%, and the worst far-end error at the end of a line over the 256 levels is 0.116 mV (ss_hot) with the static offset taken out.

# column_buffer_high

column_buffer_high is the upper-half channel of the same source driver. It takes a gray level from vdd - 1.5 V to vdd - 0.2 V (1.8 to 3.1 V at 3.3 V) and drives it into the same column with the same settling, accuracy and rest-current limits as column_buffer_low. It is the lower channel mirrored about the supply midpoint, with an NMOS input pair, a PMOS output device (M10p) that sources hard, and an NMOS bias source (M9n) that sinks only its 19.3 uA (quiescent bench, tt, schematic), so its slow edge is the fall. The discharge comparator has the narrow dead band and the Miller hold, and its pull-down is driven in proportion to the error. Every figure in this section is from the schematic (the five upper leaves with estimated wire loads), because buffer_core_high is not drawn yet.

## Pins

| column_buffer_high | buffer_core_high | direction | what it is |
|---|---|---|---|
| in | inp | input | gray level from the DAC, vdd - 1.5 V to vdd - 0.2 V |
| (tied to out) | inn | input | inverting input of the amplifier |
| out | out | output | near end of the column, fed back to inn |
| iref | iref | bias | reference current, 1 uA driven into the pin from vdd by an external source |
| vdd | vdd | supply | 3.0 to 3.6 V |
| vss | vss | ground | ground and substrate |
| (on vdd) | vdd_aux | supply | source of the auxiliary pull-up |
| (on vss) | vss_aux | ground | return of the auxiliary pull-down |
| (on vdd) | vdd_source | supply | source of the output device M10p |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 3.0 to 3.6 V, 3.3 V typical |
| temperature | -20 to 85 C |
| reference | 1 uA source from vdd into iref with 10 Mohm from vdd to iref |
| input | vdd - 1.5 V to vdd - 0.2 V through the DAC's 20 kohm source resistance, 10 ns edges (1.5 to 2.8 V at 3.0 V, 2.1 to 3.4 V at 3.6 V) |
| load | the column as for column_buffer_low; of lumped loads only 100 pF is held, and 680 pF only for the first two periods of a ramp, because a rising ramp that continues into it fails ramp_tracking; the driver loops ring into lumped loads in between (signoff/pending, load_range) |
| line rate | 97.8 kHz |

The corners are those of column_buffer_low.

## Results

Every figure below is from the sign-off run `signoff run signoff/column_buffer_high.toml` of this revision, on the schematic of buffer_core_high (the five netlisted upper leaves with their estimated wire loads) or, for the three model rows, on the model built from it. Levels are referred to vdd at each corner. The worst figure is taken over the five corners unless one corner is named in the row's limits.

| row | what | limit | worst | corner | view |
|---|---|---|---|---|---|
| settling_rise | far end within 2.6 mV after a vdd - 1.5 V to vdd - 0.2 V step | at most 5 us | 2.78 us | ss_hot | schematic |
| settling_fall | the same after a vdd - 0.2 V to vdd - 1.5 V step | at most 5 us | 3.07 us | ss_hot | schematic |
| quiescent_current | whole channel at rest, input at vdd - 0.85 V | at most 40 uA | 36.2 uA | tt | schematic |
| aux_static_current | auxiliary driver current at rest | at most 1 uA | 0.0037 uA | ff_hot, 30 samples | schematic |
| offset_systematic | largest out - in over the range, no mismatch | at most 2 mV | 1.54 mV | ss_hot | schematic |
| offset_sigma | sigma of out - in at vdd - 0.85 V, untrimmed | at most 1.7 mV | 0.64 mV | tt, 40 samples | schematic |
| phase_margin_lumped | loop phase margin into 100 pF | at least 45 deg | 51.6 deg | ff_cold | schematic |
| phase_margin_ladder | loop phase margin into the column | at least 45 deg | 72.3 deg | ff_hot | schematic |
| gray_level_error | model, 256 gray levels at 97.8 kHz | at most 2.5 mV | 0.038 mV | ss_hot | model |
| function_typical | worst line error after a supply ramp, 16 lines | at most 2.5 mV | 0.012 mV | tt | schematic |
| function | the same at every corner | at most 2.5 mV | 0.019 mV | ss_hot | schematic |
| model_agreement | model against transistors, rise time | at most 15% | 2.75% | ss_cold | model against schematic |
| settling_rise_fast (stretch) | rise settling | at most 2.5 us | 2.58 us, missed | tt | schematic |
| settling_fall_fast (stretch) | fall settling, the slow edge | at most 2.5 us | 2.90 us, missed | tt | schematic |
| output_noise (stretch) | far-end noise, 1 Hz to 1 MHz | at most 200 uV | 24.3 uV | ff_hot | schematic |
| settling aims (budget) | rise and fall at tt, and at every corner | at most 3.0 us, 4.0 us | 2.90 us, 3.07 us | tt, ss_hot | schematic |
| stage1_fall_peak (budget) | stage1 below rest after the pull-down trips | at most 150 mV | 3.9 mV | ss_hot | schematic |
| m10_fall_charge (budget) | charge through M10p above rest on a fall | at most 0.2 nC | 0.0012 nC | ss_hot | schematic |
| supply_fall_charge (budget) | charge returned to vss and vss_aux on a fall over 680 pF times the step | at most 1.4 | 1.035 | ff_cold | schematic |
| cross_conduction (budget) | charge through the opposite driver over a line's 680 pF times its step | at most 1% | 0.17% | ff_hot | schematic |
| inn_headroom (budget) | Vds of the inn device with the input at vdd - 0.2 V | at least 0.15 V | 0.27 V | ss_cold | schematic |
| hold_phase_margin (budget) | Miller hold's loop margin while either edge enables it | at least 45 deg | 85.4 deg | ff_cold | schematic |
| ramp_tracking (budget) | out - in peak-to-peak on a 100 kHz triangle into 100 pF, 680 pF and the column, the ramp bench's second period after 20 us at rest | at most 2.6 mV | 2.06 mV; on a triangle that continues, the rising ramps into 680 pF lumped fail | ff_hot | schematic |
| model_fall_agreement (budget) | model against transistors, fall time | at most 15% | 6.42% | ff_hot | model against schematic |
| fast_edge_excursion (budget) | far end past the final level after a full-scale rise | at most 1.3 mV | 0.75 mV | ss_hot | schematic |
| opposite_driver_rise, opposite_driver_fall (budget) | peak of the pull-down on a rise, of the pull-up on a fall | at most 1 uA | 0.050 uA, 0.023 uA | ff_cold | schematic |

Every row is met except the stretch rows, which gate nothing. The channel's figures will move when the core is drawn, because the estimated wire loads then give way to the extracted ones.

## How it differs from column_buffer_low

The rise is M10p's, and it is the fast edge. The first stage can pull stage1 down only at its tail current over Cc, so the Miller hold acts on the rise as well: its enable is set only while the pull-up's node is below about 0.8 V, which a full-scale rise reaches and a slow ramp does not, and it is then kept through a switch on the hold's own mirror for as long as the pull-up conducts. Its own pair holds miller 28 to 31 mV above the replica (hold bench operating point, schematic), near M10p's rest gate voltage at the top of the range, so stage1 is near rest when the near end arrives. The rise settles in 2.58 us at tt (sign-off run, schematic), and its far end passes the level by at most 0.75 mV (ss_hot), against 7.2 mV before the hold acted on the rise (settle bench, schematic, sign-off run of the previous revision). The tail stays at 40 units (10 uA) against the lower channel's 30, because at 30 units the fall took 3.12 us at tt against its 3.0 us aim (settle bench, schematic, while designing, in the failure note "The upper tail at 30 units misses the typical fall aim").

The fall is the slow edge. The pull-down trips 7.9 mV below the input at tt (sigma 1.44 mV, 5.5 sigma from zero, `make trips`, schematic), and its gate node carries a diode, so its current follows the error in proportion instead of integrating it. That keeps the driver's own loop stable into a lumped load as well as into the column (ramp_tracking, 2.06 mV on the falling ramps at ff_hot, sign-off run, schematic). While the pull-down conducts, the Miller hold holds miller at the rest gate voltage of M10p, and stage1 moves by at most 3.9 mV below rest after the trip. The trip sits near zero so that the hold lets go close to the level. The fall settles in 2.90 us at tt and 3.07 us at ss_hot, and in 3.03 us at the slow hot crossing with bcs passives (`make crossings`, schematic, this revision), which took 3.90 us at the previous revision.
