# azul-column

azul-column is class-AB output buffer IP for the two channels of a split-polarity TFT-LCD source driver, on IHP SG13G2 sg13_hv devices at 3.3 V. The lower-half channel, column_buffer_low, drives the gray levels from 0.2 to 1.5 V, and the upper-half channel, column_buffer_high, its mirror about the supply midpoint, drives those from vdd - 1.5 V to vdd - 0.2 V. Each drives a full-scale step into a 680 pF column and settles to 2.6 mV in 5 us, while the whole channel draws at most 40 uA at rest. The lower channel is drawn, extracted and signed off. The upper channel is signed off on its schematic, and its core is not drawn yet.

## Lower-half channel

The core is a two-stage Miller amplifier connected for unity gain. A PMOS input pair with an NMOS mirror load drives an NMOS common-source output (M10) whose pull-up is a 19 uA PMOS source (M9), so the output sinks hard but sources little. Two transient-sensing current comparators fix the rising edge without raising the rest current, after Lu and Lee, "A Low-Power High-Speed Class-AB Buffer Amplifier for Flat-Panel-Display Application", Section II. Each compares a copy of the inn branch of the pair against a PMOS copy of k(I/2 ± dI). When the input and the output differ by more than 2dI/gm1 (the trips lie 7.5 mV above and 28.3 mV below at tt, means over 40 mismatch samples of `make trips`, extracted), one comparator node falls or rises and drives its auxiliary pull-up or pull-down gate directly, so the driver's current tapers to zero at the edge of the dead band. The charge comparator's node (up_gate) also carries a 0.5u/10u PMOS diode, so the pull-up's current follows the copy's excess in proportion. Its first integrating node relay-oscillated into 680 pF lumped, 57 to 106 mV on the ramp bench (extracted, sign-off run of the previous revision), the loop that the failure note "An integrating pull-down gate oscillates into a lumped load" describes in the upper channel. At rest both drivers are off.

The Miller capacitor sets the speed of every large step, because its charge Cc·dV must pass through a first stage that gives at most the tail current. Cc is therefore small (5 pF of cap_cmim, four 29u squares) with a 51 kohm rppd nulling resistor on the 100 pF output pole. On either edge the output moves much faster than I/Cc, so without help Cc drags stage1 away from rest: on a rise M10 fights the pull-up, and on a fall M10 is still overdriven when the near end arrives and the far end passes the level. A Miller hold in the charge comparator returns Cc's charge on both edges. It is a transconductor whose output is the node between Rz and Cc (miller) and whose reference is a replica of M10 at its rest current density, with a 20u/1u pair. Its tail comes from an 80u/1u current limit on pbias (17 to 23 uA over the five corners, schematic, while designing, the first stage's current plus Cc·dVout/dt) through two 16u/0.45u enables, one for each edge. The rise's enable is pulled on by a PMOS follower on up_gate, so the hold engages only once the pull-up carries a few hundred uA, and the fall's by an NMOS sense on down_gate. Each enable's gate is let go by a diode that recharges a cap_cmim (1 pF on the rise, 0.5 pF on the fall), so the hold stays on for a few hundred ns to about 1 us after its driver lets go. Without that hang the first stage wound miller 46 mV off rest at tt while the ladder still discharged through the near end, and the far end passed the level by 2.36 mV at ss_hot (settle bench, schematic, while designing, in the failure note "A fall hold that lets go with the pull-down leaves the far end below the level"). At rest both enables are off and the hold costs only its 0.76 uA replica branch.

Both drivers carry an rppd in their source (500 ohm under the 18u pull-up, 1 kohm under the 2u pull-down). Without M10 fighting the pull-up, the drivers, the first 100 ohm of the ladder and the comparator nodes formed a loop that rang at the fast corners, and the degeneration damps it. The two dead bands differ on purpose. The charge comparator's dI is 10% of kI/2 (trip 7.5 mV at tt, 6.4 sigma of its spread from zero), because the end of a rise is closed by M9's 19 uA and the pull-up's proportional tail, and every mV of dead band costs column charge. The discharge comparator's dI is 33% (trip 28 mV), so that a pull-up overshoot never reaches the pull-down. The notes in doc/failures give the attempts that led here.

```
 in --[20 kohm DAC]--> inp +------------+ stage1 +-----------------+ out
                           | input_pair |------->| second_stage    |---+--[100 ohm]--+-- ... --+ far end
                  +--> inn | PMOS pair, |        | M10 (vss_sink), |   |           68 pF     68 pF
                  |        | NMOS load  |        | M9, Rz, Cc      |   |
                  |        +------------+        +-----------------+   |
                  |              | mirror              | miller        |
                  |      +-------+-----------+---------+               |
                  |      |     up_gate       |                         |
                  |  charge_comparator <-> discharge_comparator        |
                  |   pull-up (vdd_aux)   down_gate  pull-down (vss_aux)
                  |   Miller hold, enabled   |                         |
                  |   from up_gate and down_gate                       |
                  +------+-------------------+-------------------------+
                            out (near end), fed back to inn

 iref (1 uA sink, 10 Mohm) --> bias_mirror --pbias--> tail, M9, comparator references, hold replica
```

## Upper-half channel

column_buffer_high is the same amplifier with every device type and both rails swapped, but each device is sized from its own current and headroom. An NMOS input pair (80u/4u, tail of 40 units, 10 uA) with a PMOS mirror load (15u/4u) drives a PMOS common-source output (M10p, 240u/0.5u, source on its own pin vdd_source) whose pull-down is an NMOS source of 75 units (M9n, 19.3 uA at tt in the quiescent bench). The output sources hard and sinks only its bias current, so the fall is the slow edge. Every NMOS source is built of 2u/8u units at 0.25 uA. The load is about six times the W/L of the lower channel's NMOS load, because a literal mirror would leave the inn device with a negative Vds at the top of the range, and the inn device keeps at least 0.27 V there at every corner (inn_headroom, schematic).

Both comparators watch the inn branch through PMOS copies on the gate of the load diode. The discharge comparator sets its copy (7.65u/4u, k = 0.51) against an NMOS reference of 11 units, k(I/2 + dI) with dI of about 8%, so it trips 7.9 mV below the input at tt (mean of 40 samples, sigma 1.44 mV, 5.5 sigma from zero, `make trips`, schematic). Its gate node carries an NMOS diode, which makes the pull-down's current (40u/1.2u over 170 ohm) proportional to the copy's excess. The lower channel's first integrating node relay-oscillated into a lumped load (the failure note "An integrating pull-down gate oscillates into a lumped load"). The charge comparator sets a 7.5u/4u copy against 8 units, so its pull-up (5u/0.45u over 1 kohm) trips only after the copy falls by 20%, and a pull-down undershoot never reaches it. Each driver is locked off while the other conducts.

The discharge comparator holds the Miller hold, which acts on both edges with the 7u/0.5u replica of M10p as its reference. On the fall (the slow edge) an NMOS enable of 14u/1u on down_gate, in series with a 60u/1u limit on nbias, feeds a 10u/1u pair while the pull-down conducts. The discharge trip sits near zero so that this hold lets go close to the level. On the rise (the fast edge) a second pair (14u against 10u, so it holds miller 28 to 31 mV above the replica in the hold bench's operating point, schematic, near M10p's rest gate voltage at the top of the range) takes its tail from a 40u/1u enable under the same limit. That enable is set only while up_gate is below about 0.8 V, which a full-scale rise reaches (0.36 to 0.51 V) and a slow ramp does not (1.7 V or more, settle and ramp benches, schematic, while designing), and it is then kept through a switch on the hold's own mirror node for as long as the pull-up conducts. A hold enabled straight from up_gate held a rising ramp on the pull-up (the failure note "A hold enabled by the pull-up holds a rising ramp on the pull-up"). No device of the rise's hold carries current at rest.

```
 in --[20 kohm DAC]--> inp +-----------------+ stage1 +-------------------+ out
                           | input_pair_high |------->| second_stage_high |---+--[100 ohm]--+-- ... --+ far end
                  +--> inn | NMOS pair,      |        | M10p (vdd_source),|   |           68 pF     68 pF
                  |        | PMOS load       |        | M9n, Rz, Cc       |   |
                  |        +-----------------+        +-------------------+   |
                  |              | mirror                  | miller            |
                  |      +-------+------------+------------+                   |
                  |      |     up_gate        |                                |
                  |  charge_comparator_high <-> discharge_comparator_high      |
                  |   pull-up (vdd_aux)     down_gate  pull-down (vss_aux)     |
                  |                             Miller hold, enabled from      |
                  |                             down_gate, and set by up_gate  |
                  +------+---------------------+-------------------------------+
                            out (near end), fed back to inn

 iref (1 uA source from vdd, 10 Mohm) --> bias_mirror_high --nbias--> tail, M9n, comparator references, hold replica and limit
```

## Cells

The five leaf cells of each channel are xschem schematics in `xschem/`, netlisted into `build/` by `make netlist`. The two levels above are SPICE in `spice/`. `make netlist` also writes `build/buffer_core.spice` and `build/buffer_core_high.spice`, each core with its five leaves. The first is the schematic that the layout is matched against, the second the schematic that the upper channel is signed off on. The upper leaves carry estimated wire loads (cap_cpara of 20 to 60 fF on stage1, mirror, out and the two gate nodes) until the core is drawn.

| cell | ports | contents |
|---|---|---|
| bias_mirror | vdd iref pbias | PMOS diode (5 unit fingers of 4u/3u) on the 1.26 uA reference, rppd to the bias line |
| input_pair | vdd vss inp inn pbias mirror stage1 | tail (30 units, 7.56 uA), 160u/1u PMOS pair with bulk at vdd, 6u/10u NMOS mirror load |
| second_stage | vdd vss stage1 pbias out vss_sink miller | M10 160u/0.5u with its source on vss_sink, M9 (75 units, 18.95 uA), Rz two 0.5u by 50u rppd (50.9 kohm), Cc four 29u squares of cap_cmim (5 pF) |
| charge_comparator | vdd vss vdd_aux mirror pbias out up_gate down_gate miller | reference of 9 units, copy 3.28u/10u (k = 0.55, dI = 10% of kI/2), 0.5u/10u diode on up_gate, lock-out PMOS, 18u pull-up over 500 ohm, Miller hold for both edges (80u/1u limit, rise and fall enables with their follower, sense and hang capacitors, 20u/1u pair) |
| discharge_comparator | vdd vss vss_aux mirror pbias out down_gate up_gate | reference of 5 units, half-scale copy (dI = 33% of kI/2), lock-out NMOS, 2u pull-down over 1 kohm |
| buffer_core | inp inn out iref vdd vss vdd_aux vss_aux vss_sink | the five leaves wired, the block that is drawn |
| column_buffer_low | in out iref vdd vss | buffer_core with inn tied to out and vdd_aux, vss_aux and vss_sink on vdd and vss |
| bias_mirror_high | vss iref nbias | NMOS diode (5 unit fingers of 2u/8u) on the reference, rppd to the bias line |
| input_pair_high | vdd vss inp inn nbias mirror stage1 | tail (40 units, 10 uA), 80u/4u NMOS pair, 15u/4u PMOS mirror load |
| second_stage_high | vdd vss vdd_source stage1 nbias out miller | M10p 240u/0.5u with its source on vdd_source, M9n (75 units, 19.3 uA at tt), Rz two 0.5u by 45u rppd, Cc four 27.5u squares of cap_cmim (4.6 pF) |
| charge_comparator_high | vdd vss vdd_aux mirror nbias out up_gate down_gate | copy 7.5u/4u (k = 0.5) against a reference of 8 units (dI = 20% of kI/2), lock-out PMOS, 5u pull-up over 1 kohm |
| discharge_comparator_high | vdd vss vss_aux mirror nbias out down_gate up_gate miller | copy 7.65u/4u (k = 0.51) against a reference of 11 units (dI about 8% of kI/2), lock-out NMOS, diode on down_gate, 40u/1.2u pull-down over 170 ohm, Miller hold for both edges (fall enable on down_gate, rise enable set by up_gate and kept by the hold's mirror, 60u/1u limit) |
| buffer_core_high | inp inn out iref vdd vss vdd_aux vss_aux vdd_source | the five upper leaves wired, the block that will be drawn |
| column_buffer_high | in out iref vdd vss | buffer_core_high with inn tied to out and vdd_aux, vss_aux and vdd_source on vdd and vss |

The channels have no clock and no digital block, so they have no logic bench, reset test or digital flow.

Every ratio is set from the real reference current. The lower channel's bench sinks 1 uA from iref with 10 Mohm in parallel, so the diode carries 1.26 uA and a 4u/3u unit finger carries 0.25 uA. The upper channel's bench sources 1 uA into iref from vdd with 10 Mohm across, and a 2u/8u unit carries about 0.25 uA. The driver pins and M10's source are separate ports so that the benches can measure their currents through 0 V sources. No figure rests on a device probe, because the extraction renumbers devices.

## Layout

Only the lower core is drawn so far. `layout/buffer_core.tcl` draws buffer_core in Magic with the kit's device generators, wired by straight runs that it names, and `make layout` writes `build/buffer_core.gds` (with the EXTBlock that Magic leaves out over each rppd, added by `layout/extblock.py`). The PMOS sources (bias diode, tail, M9, both comparator references and the hold's replica source) are one array of 4u/3u fingers folded into four rows with dummies at each end, because one row would be about 450 um long. The input pair is a common-centroid quad with dummies, the NMOS mirror row interleaves the diode, load and both comparator copies between dummies, Cc is a 2 by 2 array beside Rz with its bottom plates on out, and M10 and the drivers sit at the out edge with their own taps and wells. The Miller hold is one row in its own well under the mirror row: the limit as eight 10u/1u fingers, the two enables as one four-finger device with each enable on one finger of each orientation, the hold pair as rest, miller, miller, rest fingers on shared tail diffusions, and the two hang diodes side by side, with the two hang capacitors in a column between the hold and Rz. up_gate runs just above the drivers, because its wire loads the pull-up's own loop (the failure note "Wire on up_gate costs the rising ramp into 680 pF"). Every port is labelled on metal in the top cell, and so are the inner nets that the benches probe.

![buffer_core as drawn](doc/layout.png)

The core is 165.0 um by 125.15 um, 20,650 um² (buffer_core.area_um2 of `signoff run signoff/buffer_core.toml`, this revision), above the planning figure of 10,000 um² mostly because of the folded array, Cc and the hold's capacitors. `make picture` redraws `doc/layout.png`. `layout/rules.py` measures two of the kit's rules on the GDS in `make check`: LU.b (worst N+ area 9.75 um from a substrate tie, against 20 um) and the wide-metal spacing rules (no violation).

## Results

Each figure is the worst over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), or at the corner that the row names, from two runs of this revision: `signoff run signoff/column_buffer_low.toml` on the extracted lower core, and `signoff run signoff/column_buffer_high.toml` on the upper channel's schematic. The view is given with each figure. Model rows come from the model built at each corner from block simulations of the same view, and the lower channel's hold row simulates its schematic leaves, because its bench splits a net that the extracted core joins. The rows below the line are the design's own budgets, mirrored between the channels where the slow edge differs (the lower channel's rise, the upper channel's fall).

| row | limit | column_buffer_low | column_buffer_high |
|---|---|---|---|
| settling_rise | at most 5 us | 3.16 us, ss_hot, extracted | 2.78 us, ss_hot, schematic |
| settling_fall | at most 5 us | 2.58 us, ss_hot, extracted | 3.07 us, ss_hot, schematic |
| quiescent_current | at most 40 uA | 31.9 uA, tt, extracted | 36.2 uA, tt, schematic |
| aux_static_current | at most 1 uA | 0.0029 uA, ff_hot (30 samples), extracted | 0.0037 uA, ff_hot (30 samples), schematic |
| offset_systematic | at most 2 mV | 1.18 mV, ff_hot, extracted | 1.54 mV, ss_hot, schematic |
| offset_sigma | at most 1.7 mV | 0.60 mV, tt (40 samples), extracted | 0.64 mV, tt (40 samples), schematic |
| phase_margin_lumped | at least 45 deg | 56.4 deg, ss_cold, extracted | 51.6 deg, ff_cold, schematic |
| phase_margin_ladder | at least 45 deg | 82.6 deg, ff_hot, extracted | 72.3 deg, ff_hot, schematic |
| function_typical | at most 2.5 mV | 0.090 mV, tt, extracted | 0.012 mV, tt, schematic |
| function | at most 2.5 mV | 0.129 mV, ss_hot, extracted | 0.019 mV, ss_hot, schematic |
| gray_level_error | at most 2.5 mV | 0.116 mV, ss_hot, model of the extracted core | 0.038 mV, ss_hot, model of the schematic |
| model_agreement | at most 15% | 2.20%, ss_cold, model against extracted | 2.75%, ss_cold, model against schematic |
| settling_rise_fast (stretch) | at most 2.5 us | 2.83 us, tt, extracted, missed | 2.58 us, tt, schematic, missed |
| settling_fall_fast (stretch) | at most 2.5 us | 2.43 us, tt, extracted | 2.90 us, tt, schematic, missed |
| output_noise (stretch) | at most 200 uV | 23.1 uV, ff_hot, extracted | 24.3 uV, ff_hot, schematic |
| settling aim of the slow edge at tt | at most 3.0 us | 2.83 us (rise), extracted | 2.90 us (fall), schematic |
| settling aim of the fast edge at tt | at most 3.0 us | not held | 2.58 us (rise), schematic |
| settling aims at every corner | at most 4.0 us | 3.16 us (rise, ss_hot), extracted | 3.07 us (fall, ss_hot), schematic |
| stage1 peak after the slow edge's trip | at most 150 mV | 2.4 mV, ss_hot, extracted | 3.9 mV, ss_hot, schematic |
| output device's charge above rest on the slow edge | at most 0.2 nC | 0.0009 nC, ss_cold, extracted | 0.0012 nC, ss_hot, schematic |
| supply charge of the slow edge over C·dV | at most 1.4 | 1.01, ff_hot, extracted | 1.035, ff_cold, schematic |
| fast_edge_excursion (the fast edge's far end past the level) | at most 1.3 mV | 0.55 mV (fall), ss_hot, extracted | 0.75 mV (rise), ss_hot, schematic |
| opposite_driver_rise | at most 1 uA | 0.0035 uA, ff_cold, extracted | 0.050 uA, ff_cold, schematic |
| opposite_driver_fall | at most 1 uA | 0.75 uA, ss_cold, extracted | 0.023 uA, ff_cold, schematic |
| cross_conduction | at most 1% | 0.18%, ff_hot, extracted | 0.17%, ff_hot, schematic |
| inn_headroom | at least 0.15 V | not held (the lower pair's headroom is the offset bench's pair_vsd_v) | 0.27 V, ss_cold, schematic |
| hold_phase_margin | at least 45 deg | 77.5 deg, ff_cold, schematic leaves | 85.4 deg, ff_cold, schematic |
| ramp_tracking | at most 2.6 mV | 2.45 mV, ff_hot, extracted | 2.06 mV, ff_hot, schematic, the ramp bench's second period; rising ramps into 680 pF lumped fail on a continuing triangle |
| model_fall_agreement | at most 15% | 3.26%, ss_hot, model against extracted | 6.42%, ff_hot, model against schematic |

Both channels end SIGNOFF PASS, the lower on its extracted core and the upper on its schematic. The stretch rows that they miss gate nothing, and they are listed with every item not built yet in `signoff/pending`, which CI prints. The lower channel's rise at tt is 1.44 times an ideal source's 1.964 us into the same ladder (goal rise_over_ideal of the same run). The configuration of the drawn core, `signoff run signoff/buffer_core.toml`, passes with zero DRC errors in the kit's KLayout deck, an LVS match and a lumped phase margin of the core alone of at least 56.4 deg (ss_cold), extracted. In the lower channel ramp_tracking has the least margin, 2.45 mV at ff_hot into 680 pF lumped, where up_gate's wire load matters (the failure note "Wire on up_gate costs the rising ramp into 680 pF"). The settle bench at tt gives peaks of 0.73 mA in the pull-up and 0.33 mA in the pull-down, and M10 peaks at 2.6 mA on the fall. The slow edge's far end passes the level by at most 1.15 mV (the rise at ss_cold), a figure the settle bench prints with no row. The quiescent bench gives 1.256 uA in the reference diode and 18.95 uA in M10 at rest.

In the upper channel ramp_tracking (2.06 mV at ff_hot, over the ramp bench's second period only) and the fall's far end, which passes the level by up to 1.77 mV at ss_hot (printed with no row), leave the least margin. On a triangle that runs past its second period, the rising ramps into 680 pF lumped fail the 2.6 mV budget. The upper settle bench at tt gives peaks of 1.29 mA in M10p and 0.33 mA in the pull-up on the rise and 1.02 mA in the pull-down on the fall. The upper channel draws 4.3 uA more than the lower at rest, because its tail is 40 units against 30. A tail of 30 units with references of 6 and 9 units missed the typical fall aim (the failure note "The upper tail at 30 units misses the typical fall aim").

The nine crossings of `make crossings` and the 40-sample trip sweeps of `make trips` run for both channels outside CI. Their tables, with the runs that made them, are `doc/crossings.md` and `doc/trips.md`. Every row holds at every crossing in both channels, the lower on its extracted core and the upper on its schematic. In the lower channel the slowest rise is 3.03 us (fs, 85 C) and the largest fast-edge excursion 0.59 mV (ff at 3.0 V, 85 C). In the upper channel the slowest fall is 3.04 us (sf, 85 C), and at the slow hot crossing with bcs passives it is 3.03 us, against 3.90 us before the relief (`make crossings`, schematic, previous revision) and the design's 4.0 us aim. The inn device keeps at least 0.224 V of Vds at fs, -20 C. The narrow trips sit 6.4 sigma (lower pull-up, 7.46 mV above the input, sigma 1.17 mV) and 5.5 sigma (upper pull-down, 7.88 mV below it, sigma 1.44 mV) from zero at tt. The wide trips are the lower pull-down's, 28.3 mV below the input, and the upper pull-up's, 20.0 mV above it, and the dead band stays open in all 40 samples at tt and at ff_hot in both channels.

## Model

`model/` is a Python model of a channel, built at each corner from block simulations of that channel's core (the extracted lower core, the upper channel's schematic). The channel's polarity is a parameter, and the equations are the same for both. The model bench (`benches/model_bench.py`, a command bench of the sign-off run) holds stage1 and out open loop and sweeps the input, which gives the first stage's tail current I and gm1 and both trips. With each comparator node held in turn it sweeps the node's net current against its voltage and the error, the driver's current against the node and out, and the node's capacitance at 100 MHz. It sweeps each of the hold's enables from rest towards full and back, with the hold's current against the enable's share and miller, and steps the error past each trip and back after 1.5 us with the node recorded. It then sweeps stage1 against out for M10 and M9, and takes Cc, Rz, C1 and the other node capacitances from small-signal runs, the systematic offset from a closed-loop sweep and the noise density from a .noise run. The pair's and load's areas come from the netlist and the mismatch coefficients from the kit's model files. All of it goes into one parameter file in the run folder.

The model's states are stage1, miller, out, the ten nodes of the column, the two comparator nodes, the share of the pair's current that each comparator senses, and the two enables of the hold. The first stage drives -I tanh(gm1 e / I) into C1 at stage1, Rz joins stage1 to miller and Cc joins miller to out, and M10, M9 and the drivers follow their block tables. Each comparator node is a capacitor charged by the net current of the devices on it (the copy against the reference, and on a proportional node its diode), with the error sensed through the load mirror's lag, so one equation serves an integrating node and a proportional one. Each enable follows its own node: the rise's the up node and the fall's the down node. It opens the share of the hold's tail that its node's sweep gives (on the way back for the upper rise, whose keep switch holds it), through a lag on the way in and as a diode recharging its gate's capacitor on the way out, ds/dt = -(s - S) s / t_hang, so the hold's current decays as 1/t once its driver has let go. The lag and t_hang come from the recorded block step. The offset sigma is the Pelgrom sum over the pair and the load mirror, and the noise is the .noise density integrated from 1 Hz to 1 MHz. Three forms that lost are in the failure notes "The model's hold followed the pull-up's error, not its own enable", "A node capacitance fitted to the block step lets the comparators go late" and "An enable fitted on the model's own node carries the node's error". One constant is not taken from a block simulation: the upper rise's keep switch counts as closed once the hold carries 10% of its tail, and the upper figures moved by less than 1.5 points between 3% and 50% (model bench on the schematic, while designing).

The bench runs the settle bench's own deck on the transistors, then the model on the same stimulus and on 256 gray levels from a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1) at a 10.225 us line time. In the lower channel's sign-off run of the results table (extracted) the model's rise is within 2.20% of the transistors' at every corner (worst ss_cold), the fall within 3.26% (ss_hot), and the worst gray-level error with the static offset taken out is 0.116 mV (ss_hot). In the upper channel's (schematic) the rise is within 2.75% (ss_cold) and the fall within 6.42% (ff_hot), with a gray-level error of at most 0.038 mV. The model runs slightly slow on every edge. The model's offset sigma counts the pair and the load mirror only, so it reads below the 40-sample offset bench. The whole bench took 48 to 83 s a corner while the model was designed, on the schematic, three corners at a time.

`--polarity high` runs the bench on the upper channel, with its block decks in `benches/high/model/` and its settle deck in `benches/high/`. Those decks write every voltage as vdd less the node's and every current the other way, so the model runs the upper channel in the lower channel's frame, where the upper pull-down (the driver of its slow edge) takes the pull-up's place.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Magic, KLayout, Python 3 with NumPy, pytest and the klayout module, and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at every corner and judges each figure against the locked limits in `signoff/column_buffer_low.limits.toml`, which both channels' configurations include, and for the drawn core it also runs DRC, LVS and the extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make sim                # lower channel's settle bench at tt on the drawn core, with its figures
make sim CHANNEL=high   # the same for the upper channel, on its schematic
make layout             # the drawn lower core, build/buffer_core.gds
make check              # project tests, the layout rules, then the three signoff configurations whole
make crossings          # nine crossings for each channel, writes doc/crossings.md (outside CI)
make trips              # trip voltages of both channels over 40 samples at tt and ff_hot, writes doc/trips.md (outside CI)
make plots              # the datasheet's plots in doc/plots, from runs of their own (outside CI, about 4 minutes)
```

`make sim` builds what its configuration needs, so it runs on a fresh clone. Like `signoff sim`, it exits non-zero when a printed figure misses a row (stretch rows aside), and both channels' settle benches meet every row at tt. `make check` is the test command that CI runs. The whole CI run took 20 minutes on 8 cores (`.ci/run` from a clean clone of 15e5e8c with an empty HOME, 340 tests, all three configurations SIGNOFF PASS), most of it the lower channel's benches (322 s) and its two fault runs (430 s) on the extracted core, since the fault cc_ten_times reruns the model bench at every corner. The upper configuration's rows took 93 s on the schematic.

## Benches

Every bench is a plain ngspice deck in `benches/` and includes `benches/channel.spice`, which holds the supply with 0 V sources in the driver and M10 pins, the reference sink, the 20 kohm DAC source and the column, a ladder of ten R-first sections, 1 kohm and 680 pF in all, read at its far end. The DAC edges are 10 ns. The upper channel's decks in `benches/high/` have the same names and print the same figures, so every locked row applies to both channels unchanged. They include `benches/high/channel.spice`, whose reference is a 1 uA source from vdd with 10 Mohm across it and whose 0 V sources sit in vdd_aux, vss_aux and vdd_source, and they mirror every level below vdd (0.2, 0.85 and 1.5 V become vdd - 0.2, vdd - 0.85 and vdd - 1.5 V). Where the table names a lower-channel node or device, the upper deck uses its mirror (M10p, vdd_source, the discharge comparator's trip).

| bench | what it does | figures |
|---|---|---|
| settle | 0.2, 1.5, 0.2 V levels of 25 us | rise_us, fall_us, stage1_rise_peak_mv, m10_rise_nc, supply_rise_ratio, stage1_fall_mv, sink_peak_ma, up_peak_ma, down_peak_ma, opposite_rise_pc, opposite_fall_pc, far_rise_excursion_mv, far_fall_excursion_mv, opposite_rise_ua, opposite_fall_ua |
| quiescent | input at 0.85 V, 30 us transient | supply_ua, ref_diode_ua, sink_ua |
| aux_static | input held at 0.2, 0.85 and 1.5 V for 40 us each | current_ua, up_gate_rest_v, down_gate_rest_v |
| offset | DC sweep over 0.2 to 1.5 V | systematic_mv, mid_mv, pair_vsd_v (at 0.2 V), tail_vsd_v (at 1.5 V) |
| stability | loop broken at inn by a series source, ladder and 100 pF, input at 0.2, 0.85 and 1.5 V | ladder_deg, lumped_deg, ladder_crossover_khz (from `benches/phase_margin.py`) |
| function | supply ramp from 0 V with no operating point, then 16 lines at 97.8 kHz with steps from 20 mV to full scale both ways | line_error_mv, opposite_charge_pc, opposite_charge_pct (from `benches/line_error.py`) |
| noise | .noise at 0.85 V, far end, 1 Hz to 1 MHz | output_uvrms, rz_kohm, rppd_noise_ratio |
| model | command bench `benches/model_bench.py`: block sweeps of the core, the settle deck, then the model | rise_error_pct, fall_error_pct, gray_error_mv, and the model's and transistors' rise and fall, offset_sigma_mv, noise_uvrms, dead_band_mv |
| ramp | 100 kHz triangle over the full range, two periods, into the column, 100 pF and 680 pF lumped, one channel for each load | column_rise_mv, column_fall_mv, small_rise_mv, small_fall_mv, large_rise_mv, large_fall_mv (peak-to-peak of out - in over the second half of each ramp of the second period), ripple_mv (the worst) |
| hold | the five leaves wired with miller split between the hold's port and Rz, Cc; hold enabled in turn from up_gate and from down_gate by a source on that node (full and half drive, the other node off), out held at 0.2, 0.85 and 1.5 V with the input there or 0.2 V past it on the enabling edge's side, into the column and 100 pF; schematic leaves in both configurations | margin_deg, crossover_mhz (from `benches/hold_margin.py`) |
| trips | open loop, out held at 0.85 V, stage1 held at rest, inp swept 60 mV either side of inn | up_trip_mv, down_trip_mv, dead_band_mv (`make trips` only) |

The settle bench reads stage1's peak from the charge comparator's trip (10 uA in the pull-up) to 5 us after the rise, the far end's largest excursion past the final level after each edge (zero when it never passes the level), the opposite driver's peak current on each edge, the charge through vss_sink above M10's rest current over those 5 us, and the charge from vdd (which carries vdd_aux) above the rest current over the column's 680 pF times the step. The function bench's opposite charge is the largest charge through the driver that should stay off on any line, over that line's 680 pF times its step. The stability bench takes the margin at every unity-gain crossing of each loop and reports the worst. The output noise includes the DAC source's 20 kohm, and the noise bench checks that the kit's rppd gives the thermal noise of an ideal resistor of the same value (rppd_noise_ratio = 1). The ramp bench's 0.26 V/us slope is more than M9 (M9n) can carry and less than the auxiliary driver gives, so a driver conducts in proportion to the error for the whole ramp, and the bench shows whether that loop is stable into a lumped load, which the column's first 100 ohm otherwise damps. The hold bench reads the Miller hold's loop as a feedback amplifier while it is enabled, because the hold's gate and drain share the miller net and only a bench that wires the leaves itself can break it. `benches/line_error.py`, `benches/phase_margin.py` and `benches/hold_margin.py` are the measurements made outside ngspice, and `tests/` tests them on synthetic cases with known answers. `tests/test_settle_measures.py` runs the settle decks' excursion and opposite-driver measures in ngspice on synthetic waveforms. The configuration sets rshunt to 1e12 ohm, because the hold's tail node has no DC path at rest and the DC sweeps would otherwise not converge at ss_cold.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| `tests/faults/pull_up_gate_off.patch` | the pull-up's gate tied to vdd_aux, in the schematic and in the layout script | function_typical, 1021 mV at tt (faults check of `signoff run signoff/column_buffer_low.toml`, extracted) |
| `tests/faults/cc_ten_times.patch` | Cc entered as 40 cap_cmim squares (m=10 on each unit, and a 20-row array in the layout script), about 50 pF | gray_level_error, 7.27 mV at ss_hot (faults check of `signoff run signoff/column_buffer_low.toml`, model of the extracted core) |
| `tests/faults/discharge_reference_swapped.patch` | the upper discharge comparator's reference drawn with the charge comparator's 8 units, k(I/2 - dI) in place of k(I/2 + dI), so the pull-down conducts at rest | quiescent_current, 153 uA at tt (faults check of `signoff run signoff/column_buffer_high.toml`, schematic) |
| `tests/faults/pair_finger_crossed.patch` | one drain of Minp wired to the mirror track in the layout script | LVS (faults check of `signoff run signoff/buffer_core.toml`) |

## Documents

`doc/datasheet.md` presents the channel as a user meets it, with its pins, operating conditions, results and plots. `doc/design_review.rst` keeps the findings of the design review with the test or run that covers each. `doc/crossings.md` and `doc/trips.md` are the generated tables of the two sweeps outside CI. `doc/failures/` holds a short note for each design failure met on the way, with its cause and fix.
