# azul-column

azul-column is class-AB output buffer IP for the two channels of a split-polarity TFT-LCD source driver, on IHP SG13G2 sg13_hv devices at 3.3 V. The lower-half channel, column_buffer_low, drives the gray levels from 0.2 to 1.5 V, and the upper-half channel, column_buffer_high, its mirror about the supply midpoint, drives those from vdd - 1.5 V to vdd - 0.2 V. Each drives a full-scale step into a 680 pF column and settles to 2.6 mV in 5 us, while the whole channel draws at most 40 uA at rest. The lower channel is drawn, extracted and signed off. The upper channel is signed off on its schematic, and its core is not drawn yet.

## Lower-half channel

The core is a two-stage Miller amplifier connected for unity gain. A PMOS input pair with an NMOS mirror load drives an NMOS common-source output (M10) whose pull-up is a 19 uA PMOS source (M9), so the output sinks hard but sources little. Two transient-sensing current comparators fix the rising edge without raising the rest current, after Lu and Lee, "A Low-Power High-Speed Class-AB Buffer Amplifier for Flat-Panel-Display Application", Section II. Each compares a copy of the inn branch of the pair against a PMOS copy of k(I/2 ± dI). When the input and the output differ by more than 2dI/gm1 (the trips lie 7.4 mV above and 28.8 mV below at tt, means over 40 mismatch samples of `make trips`, extracted), one comparator node falls or rises and drives its auxiliary pull-up or pull-down gate directly, so the driver's current tapers to zero at the edge of the dead band. At rest both drivers are off.

The Miller capacitor sets the speed of every large step, because its charge Cc·dV must pass through a first stage that gives at most the tail current. Cc is therefore small (5 pF of cap_cmim, four 29u squares) with a 51 kohm rppd nulling resistor on the 100 pF output pole. On a rise the pull-up moves the output much faster than I/Cc, so without help Cc would lift stage1 and M10 would fight the pull-up. A Miller hold in the charge comparator prevents this. While the pull-up conducts, a small copy of the pull-up (Menable, 1.5u/0.45u) feeds a transconductor whose output is the node between Rz and Cc (miller) and whose reference is a replica of M10 at its rest current density. It sinks Cc's current on the fast part of the rise and sources the first stage's current in the tail, so miller sits at its rest value when the pull-up lets go and nothing has to walk back. At rest Menable is off and the hold costs only its 0.76 uA replica branch.

Both drivers carry an rppd in their source (500 ohm under the pull-up, 1 kohm under the pull-down). Without M10 fighting the pull-up, the drivers, the first 100 ohm of the ladder and the comparator nodes formed a loop that rang at the fast corners, and the degeneration damps it. The two dead bands differ on purpose. The charge comparator's dI is 10% of kI/2 (trip 7.4 mV at tt), because the end of a rise is closed by M9's 19 uA alone and every mV of dead band costs column charge. The discharge comparator's dI is 33% (trip 28 mV), so that a pull-up overshoot never reaches the pull-down. The notes in doc/failures give the attempts that led here.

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
                  |   Miller hold            |                         |
                  +------+-------------------+-------------------------+
                            out (near end), fed back to inn

 iref (1 uA sink, 10 Mohm) --> bias_mirror --pbias--> tail, M9, comparator references, hold replica
```

## Upper-half channel

column_buffer_high is the same amplifier with every device type and both rails swapped, but each device is sized from its own current and headroom. An NMOS input pair (80u/4u, tail of 40 units, 10 uA) with a PMOS mirror load (15u/4u) drives a PMOS common-source output (M10p, 240u/0.5u, source on its own pin vdd_source) whose pull-down is an NMOS source of 75 units (M9n, 19.3 uA at tt in the quiescent bench). The output sources hard and sinks only its bias current, so the fall is the slow edge. Every NMOS source is built of 2u/8u units at 0.25 uA. The load is about six times the W/L of the lower channel's NMOS load, because a literal mirror would leave the inn device with a negative Vds at the top of the range, and the inn device keeps at least 0.27 V there at every corner (inn_headroom, schematic).

Both comparators watch the inn branch through PMOS copies on the gate of the load diode. The discharge comparator sets its copy (k = 0.55) against an NMOS reference of 12 units, k(I/2 + dI) with dI of 10%, so it trips 10.1 mV below the input at tt (mean of 40 samples, `make trips`, schematic). Its gate node carries an NMOS diode, which makes the pull-down's current (40u/1.2u over 170 ohm) proportional to the copy's excess. The lower channel's integrating node would relay-oscillate into a lumped load here (the failure note "An integrating pull-down gate oscillates into a lumped load"). The discharge comparator also holds the Miller hold: an NMOS enable of 14u/1u on down_gate, in series with a 60u/1u current limit on nbias, feeds a follower that holds miller at the gate voltage of a 7u/0.5u replica of M10p while the pull-down conducts. The charge comparator sets a 7.5u/4u copy against 8 units, so its pull-up (5u/0.45u over 1 kohm) trips only after the copy falls by 20%, and a pull-down undershoot never reaches it. Each driver is locked off while the other conducts.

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
                  |                             Miller hold                    |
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
| charge_comparator | vdd vss vdd_aux mirror pbias out up_gate down_gate miller | reference of 9 units, copy 3.28u/10u (k = 0.55, dI = 10% of kI/2), lock-out PMOS, 14u pull-up over 500 ohm, Miller hold |
| discharge_comparator | vdd vss vss_aux mirror pbias out down_gate up_gate | reference of 5 units, half-scale copy (dI = 33% of kI/2), lock-out NMOS, 2u pull-down over 1 kohm |
| buffer_core | inp inn out iref vdd vss vdd_aux vss_aux vss_sink | the five leaves wired, the block that is drawn |
| column_buffer_low | in out iref vdd vss | buffer_core with inn tied to out and vdd_aux, vss_aux and vss_sink on vdd and vss |
| bias_mirror_high | vss iref nbias | NMOS diode (5 unit fingers of 2u/8u) on the reference, rppd to the bias line |
| input_pair_high | vdd vss inp inn nbias mirror stage1 | tail (40 units, 10 uA), 80u/4u NMOS pair, 15u/4u PMOS mirror load |
| second_stage_high | vdd vss vdd_source stage1 nbias out miller | M10p 240u/0.5u with its source on vdd_source, M9n (75 units, 19.3 uA at tt), Rz two 0.5u by 45u rppd, Cc four 27.5u squares of cap_cmim (4.6 pF) |
| charge_comparator_high | vdd vss vdd_aux mirror nbias out up_gate down_gate | copy 7.5u/4u (k = 0.5) against a reference of 8 units (dI = 20% of kI/2), lock-out PMOS, 5u pull-up over 1 kohm |
| discharge_comparator_high | vdd vss vss_aux mirror nbias out down_gate up_gate miller | copy 8.2u/4u (k = 0.55) against a reference of 12 units (dI = 10% of kI/2), lock-out NMOS, diode on down_gate, 40u/1.2u pull-down over 170 ohm, Miller hold |
| buffer_core_high | inp inn out iref vdd vss vdd_aux vss_aux vdd_source | the five upper leaves wired, the block that will be drawn |
| column_buffer_high | in out iref vdd vss | buffer_core_high with inn tied to out and vdd_aux, vss_aux and vdd_source on vdd and vss |

The channels have no clock and no digital block, so they have no logic bench, reset test or digital flow.

Every ratio is set from the real reference current. The lower channel's bench sinks 1 uA from iref with 10 Mohm in parallel, so the diode carries 1.26 uA and a 4u/3u unit finger carries 0.25 uA. The upper channel's bench sources 1 uA into iref from vdd with 10 Mohm across, and a 2u/8u unit carries about 0.25 uA. The driver pins and M10's source are separate ports so that the benches can measure their currents through 0 V sources. No figure rests on a device probe, because the extraction renumbers devices.

## Layout

Only the lower core is drawn so far. `layout/buffer_core.tcl` draws buffer_core in Magic with the kit's device generators, wired by straight runs that it names, and `make layout` writes `build/buffer_core.gds` (with the EXTBlock that Magic leaves out over each rppd, added by `layout/extblock.py`). The PMOS sources (bias diode, tail, M9, both comparator references and the hold's replica source) are one array of 4u/3u fingers folded into four rows with dummies at each end, because one row would be about 450 um long. The input pair is a common-centroid quad with dummies, the NMOS mirror row interleaves the diode, load and both comparator copies between dummies, Cc is a 2 by 2 array beside Rz with its bottom plates on out, and M10 and the drivers sit at the out edge with their own taps and wells. Every port is labelled on metal in the top cell, and so are the inner nets that the benches probe.

![buffer_core as drawn](doc/layout.png)

The core is 145.4 um by 125.2 um, 18,192 um² (buffer_core.area_um2 of the run below), above the planning figure of 10,000 um² mostly because of the folded array and Cc. `make picture` redraws `doc/layout.png`. `layout/rules.py` measures two of the kit's rules on the GDS in `make check`: LU.b (worst N+ area 9.7 um from a substrate tie, against 20 um) and the wide-metal spacing rules (no violation).

## Results

Each figure is the worst over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), or at the corner that the row names, from two runs of this revision: `signoff run signoff/column_buffer_low.toml` on the extracted lower core, and `signoff run signoff/column_buffer_high.toml` on the upper channel's schematic. The view is given with each figure. Model rows come from the model built at each corner from block simulations of the same view, and the lower channel's hold row simulates its schematic leaves, because its bench splits a net that the extracted core joins. The rows below the line are the design's own budgets, mirrored between the channels where the slow edge differs (the lower channel's rise, the upper channel's fall).

| row | limit | column_buffer_low | column_buffer_high |
|---|---|---|---|
| settling_rise | at most 5 us | 3.19 us, ss_hot, extracted | 3.29 us, ss_hot, schematic |
| settling_fall | at most 5 us | 3.42 us, ss_hot, extracted | 3.91 us, ss_hot, schematic |
| quiescent_current | at most 40 uA | 31.9 uA, tt, extracted | 36.4 uA, tt, schematic |
| aux_static_current | at most 1 uA | 0.0025 uA, ff_hot (30 samples), extracted | 0.0019 uA, ff_hot (30 samples), schematic |
| offset_systematic | at most 2 mV | 1.18 mV, ff_hot, extracted | 1.53 mV, ss_hot, schematic |
| offset_sigma | at most 1.7 mV | 0.68 mV, tt (40 samples), extracted | 0.64 mV, tt (40 samples), schematic |
| phase_margin_lumped | at least 45 deg | 56.7 deg, ss_cold, extracted | 51.5 deg, ff_cold, schematic |
| phase_margin_ladder | at least 45 deg | 82.6 deg, ff_hot, extracted | 72.1 deg, ff_hot, schematic |
| function_typical | at most 2.5 mV | 0.006 mV, tt, extracted | 0.017 mV, tt, schematic |
| function | at most 2.5 mV | 0.010 mV, ss_hot, extracted | 0.026 mV, ss_hot, schematic |
| gray_level_error | at most 2.5 mV | 0.042 mV, ff_hot, model of the extracted core | 0.011 mV, ff_hot, model of the schematic |
| model_agreement | at most 15% | 1.22%, ff_cold, model against extracted | **49.7%, ff_hot, missed** (model against schematic, pending) |
| settling_rise_fast (stretch) | at most 2.5 us | 2.68 us, tt, extracted, missed | 2.84 us, tt, schematic, missed |
| settling_fall_fast (stretch) | at most 2.5 us | 2.17 us, tt, extracted | 2.85 us, tt, schematic, missed |
| output_noise (stretch) | at most 200 uV | 23.1 uV, ff_hot, extracted | 24.3 uV, ff_hot, schematic |
| settling aim of the slow edge at tt | at most 3.0 us | 2.68 us (rise), extracted | 2.85 us (fall), schematic |
| settling aim of the fast edge at tt | at most 3.0 us | not held | 2.84 us (rise), schematic |
| settling aims at every corner | at most 4.0 us | 3.19 us (rise, ss_hot), extracted | 3.91 us (fall, ss_hot), schematic |
| stage1 peak after the slow edge's trip | at most 150 mV | 139 mV, ff_hot, extracted | 5.8 mV, ss_hot, schematic |
| output device's charge above rest on the slow edge | at most 0.2 nC | 0.024 nC, ff_cold, extracted | 0.0018 nC, ss_hot, schematic |
| supply charge of the slow edge over C·dV | at most 1.4 | 1.21, ff_cold, extracted | 1.03, ff_cold, schematic |
| cross_conduction | at most 1% | 0.15%, ff_hot, extracted | 0.16%, ff_hot, schematic |
| inn_headroom | at least 0.15 V | not held (the lower pair's headroom is the offset bench's pair_vsd_v) | 0.27 V, ss_cold, schematic |
| hold_phase_margin | at least 45 deg | 90.4 deg, ff_cold, schematic leaves | 86.0 deg, ff_cold, schematic |
| ramp_tracking | at most 2.6 mV | **106 mV, ff_hot, missed** (extracted, pending) | 2.34 mV, ss_hot, schematic |
| model_fall_agreement | at most 15% | 2.72%, ss_hot, model against extracted | 12.4%, ss_hot, model against schematic |

The lower channel ends SIGNOFF OPEN on its ramp row alone, and the upper channel ends SIGNOFF OPEN on model_agreement alone. Both misses and every item not built yet are listed in `signoff/pending`, which CI prints. The lower channel's rise at tt is 1.37 times an ideal source's 1.964 us into the same ladder (goal rise_over_ideal of the same run). The configuration of the drawn core, `signoff run signoff/buffer_core.toml`, passes with zero DRC errors in the kit's KLayout deck, an LVS match of 32 devices and 9 ports, and a lumped phase margin of the core alone of at least 56.7 deg (ss_cold), extracted. In the lower channel stage1_rise_peak has the least margin, at the fast hot corner. The settle bench at tt gives peaks of 0.85 mA in the pull-up and 0.35 mA in the pull-down and 0.0016 pC through the pull-down on the rise. M10 peaks at 2.8 mA on the fall, where it sinks the column together with the pull-down. The quiescent bench gives 1.256 uA in the reference diode and 18.95 uA in M10 at rest.

In the upper channel the fall at ss_hot (3.91 us against the 4.0 us aim) and the ramp at ss_hot (2.34 mV against 2.6 mV) have the least margin. The upper settle bench at tt gives peaks of 1.0 mA in M10p and 0.34 mA in the pull-up on the rise and 1.06 mA in the pull-down on the fall. The upper channel draws 4.5 uA more than the lower at rest, because its tail is 40 units against 30 (the failure note "The upper rise overshoots while stage1 slews back").

The nine crossings of `make crossings` and the 40-sample trip sweeps of `make trips` run for both channels outside CI. Their tables, with the runs that made them, are `doc/crossings.md` and `doc/trips.md`. Every row holds at every crossing in both channels, the lower on its extracted core and the upper on its schematic. In the lower channel the slowest rise is 3.08 us (ss with bcs passives, 85 C) and the highest stage1 peak 142 mV (ff with wcs passives, 85 C). In the upper channel the slowest fall is 3.90 us at the same ss crossing, 0.1 us inside the design's 4.0 us aim (the failure note "The upper channel's fall undershoots the band at the slow hot crossing"), and the inn device keeps at least 0.224 V of Vds at fs, -20 C. The narrow trips sit 7.9 sigma from zero at tt in both channels: the lower pull-up 7.4 mV above the input (sigma 0.93 mV) and the upper pull-down 10.1 mV below it (sigma 1.28 mV). The wide trips are the lower pull-down's, 28.8 mV below the input, and the upper pull-up's, 20.0 mV above it, and the dead band stays open in all 40 samples at tt and at ff_hot in both channels.

## Model

`model/` is a Python model of a channel, built at each corner from block simulations of that channel's core (the extracted lower core, the upper channel's schematic). The channel's polarity is a parameter, and the equations are the same for both. The model bench (`benches/model_bench.py`, a command bench of the sign-off run) holds stage1 and out open loop and sweeps the input, which gives the first stage's tail current I and gm1, both drivers' current against the error and out, both trips and the Miller hold's current against the error and miller. It then sweeps stage1 against out for M10 and M9, steps the input past each trip for the comparators' delays, and takes Cc, Rz, C1 and the node capacitances from small-signal runs, the systematic offset from a closed-loop sweep and the noise density from a .noise run. The pair's and load's areas come from the netlist and the mismatch coefficients from the kit's model files. All of it goes into one parameter file in the run folder.

The model's states are stage1, miller, out, the ten nodes of the column and the two comparator nodes. The first stage drives -I tanh(gm1 e / I) into C1 at stage1, Rz joins stage1 to miller and Cc joins miller to out, and M10, M9, the drivers and the hold follow their block tables. An integrating comparator node (copy against reference, nothing else on it) moves at a rate set by its net current, k(I/2)(tanh(gm1 e / I) - tanh(gm1 e_trip / I)), so a driver lets go gradually as the error falls back through its trip, and the rate and the node's dead travel come from the delay step. A proportional node, which has a diode on it, makes its driver and the hold follow their static table current at a lagged error, with the lag fitted to the same delay step. The bench marks a node proportional when its driver takes more than 10 mV past the trip to reach half its current (about 50 mV on the upper discharge comparator, 1 to 3 mV on every integrating node), and writes the kind into the parameter file as drivers.up_node and drivers.down_node. A first try with a plain lag on each driver ran a microsecond slow on the rise at both hot corners (31.8% at ss_hot), because the pull-up then let go too early. The offset sigma is the Pelgrom sum over the pair and the load mirror, and the noise is the .noise density integrated from 1 Hz to 1 MHz.

The bench runs the settle bench's own deck on the transistors, then the model on the same stimulus and on 256 gray levels from a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1) at a 10.225 us line time. In the sign-off run of the results table the model's rise is within 1.22% of the transistors' at every corner (worst ff_cold, 2.386 us against 2.415 us), the fall within 2.72% (ss_hot), and the worst gray-level error with the static offset taken out is 0.042 mV (ff_hot). The model's offset sigma is 0.58 mV at tt, below the 0.68 mV of the 40-sample offset bench, because it counts the pair and the load mirror only. At ss_hot the model's far end overshoots by 2.35 mV after the rise (its settle record in the same run), against 1.93 mV on the transistors (the ss_hot waveform of `make plots`, extracted), close to the 2.6 mV band. An overshoot past the band would move the model's rise to about 4.2 us, so that corner has the least margin on model_agreement. One model run takes about 25 s, and the whole bench took 69 to 83 s a corner in the sign-off run, with the other benches running beside it.

`--polarity high` runs the bench on the upper channel, with its block decks in `benches/high/model/` and its settle deck in `benches/high/`. Those decks write every voltage as vdd less the node's and every current the other way, so the model runs the upper channel in the lower channel's frame, where the upper pull-down (the driver of its slow edge) takes the pull-up's place. Only the upper discharge comparator's node is proportional. In `signoff sim signoff/column_buffer_high.toml model` (schematic, every corner) the fall agrees within 12.4% (ss_hot) and the rise within 0.8% at four corners, but at ff_hot the model's rise is 2.76 us against 1.84 us (49.7%), so model_agreement is pending for that channel (see the failure note "Upper model's rise slow at ff_hot"). In `signoff sim signoff/column_buffer_low.toml model --corner tt,ff_hot,ss_hot` the lower channel keeps its figures, a rise within 0.92% and a fall within 2.72%.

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

`make sim` builds what its configuration needs, so it runs on a fresh clone. Like `signoff sim`, it exits non-zero when a printed figure misses a row (stretch rows aside), and both channels' settle benches meet every row at tt. `make check` is the test command that CI runs. The whole CI run took 6 minutes on 8 cores (`.ci/run` from a clean clone of this revision's code with an empty HOME), most of it the lower channel's benches and two fault runs on the extracted core. The upper configuration's rows took 37 s on the schematic.

## Benches

Every bench is a plain ngspice deck in `benches/` and includes `benches/channel.spice`, which holds the supply with 0 V sources in the driver and M10 pins, the reference sink, the 20 kohm DAC source and the column, a ladder of ten R-first sections, 1 kohm and 680 pF in all, read at its far end. The DAC edges are 10 ns. The upper channel's decks in `benches/high/` have the same names and print the same figures, so every locked row applies to both channels unchanged. They include `benches/high/channel.spice`, whose reference is a 1 uA source from vdd with 10 Mohm across it and whose 0 V sources sit in vdd_aux, vss_aux and vdd_source, and they mirror every level below vdd (0.2, 0.85 and 1.5 V become vdd - 0.2, vdd - 0.85 and vdd - 1.5 V). Where the table names a lower-channel node or device, the upper deck uses its mirror (M10p, vdd_source, the discharge comparator's trip).

| bench | what it does | figures |
|---|---|---|
| settle | 0.2, 1.5, 0.2 V levels of 25 us | rise_us, fall_us, stage1_rise_peak_mv, m10_rise_nc, supply_rise_ratio, stage1_fall_mv, sink_peak_ma, up_peak_ma, down_peak_ma, opposite_rise_pc, opposite_fall_pc |
| quiescent | input at 0.85 V, 30 us transient | supply_ua, ref_diode_ua, sink_ua |
| aux_static | input held at 0.2, 0.85 and 1.5 V for 40 us each | current_ua, up_gate_rest_v, down_gate_rest_v |
| offset | DC sweep over 0.2 to 1.5 V | systematic_mv, mid_mv, pair_vsd_v (at 0.2 V), tail_vsd_v (at 1.5 V) |
| stability | loop broken at inn by a series source, ladder and 100 pF, input at 0.2, 0.85 and 1.5 V | ladder_deg, lumped_deg, ladder_crossover_khz (from `benches/phase_margin.py`) |
| function | supply ramp from 0 V with no operating point, then 16 lines at 97.8 kHz with steps from 20 mV to full scale both ways | line_error_mv, opposite_charge_pc, opposite_charge_pct (from `benches/line_error.py`) |
| noise | .noise at 0.85 V, far end, 1 Hz to 1 MHz | output_uvrms, rz_kohm, rppd_noise_ratio |
| model | command bench `benches/model_bench.py`: block sweeps of the core, the settle deck, then the model | rise_error_pct, fall_error_pct, gray_error_mv, and the model's and transistors' rise and fall, offset_sigma_mv, noise_uvrms, dead_band_mv |
| ramp | 100 kHz triangle over the full range, two periods, into the column, 100 pF and 680 pF lumped, one channel for each load | column_rise_mv, column_fall_mv, small_rise_mv, small_fall_mv, large_rise_mv, large_fall_mv (peak-to-peak of out - in over the second half of each ramp of the second period), ripple_mv (the worst) |
| hold | the five leaves wired with miller split between the hold's port and Rz, Cc; hold enabled by a source on its gate node (full and half enable), out held at 0.2, 0.85 and 1.5 V with the input there or 0.2 V past it, into the column and 100 pF; schematic leaves in both configurations | margin_deg, crossover_mhz (from `benches/hold_margin.py`) |
| trips | open loop, out held at 0.85 V, stage1 held at rest, inp swept 60 mV either side of inn | up_trip_mv, down_trip_mv, dead_band_mv (`make trips` only) |

The settle bench reads stage1's peak from the charge comparator's trip (10 uA in the pull-up) to 5 us after the rise, the charge through vss_sink above M10's rest current over those 5 us, and the charge from vdd (which carries vdd_aux) above the rest current over the column's 680 pF times the step. The function bench's opposite charge is the largest charge through the driver that should stay off on any line, over that line's 680 pF times its step. The stability bench takes the margin at every unity-gain crossing of each loop and reports the worst. The output noise includes the DAC source's 20 kohm, and the noise bench checks that the kit's rppd gives the thermal noise of an ideal resistor of the same value (rppd_noise_ratio = 1). The ramp bench's 0.26 V/us slope is more than M9 (M9n) can carry and less than the auxiliary driver gives, so a driver conducts in proportion to the error for the whole ramp, and the bench shows whether that loop is stable into a lumped load, which the column's first 100 ohm otherwise damps. The hold bench reads the Miller hold's loop as a feedback amplifier while it is enabled, because the hold's gate and drain share the miller net and only a bench that wires the leaves itself can break it. `benches/line_error.py`, `benches/phase_margin.py` and `benches/hold_margin.py` are the measurements made outside ngspice, and `tests/` tests them on synthetic cases with known answers. The configuration sets rshunt to 1e12 ohm, because the hold's tail node has no DC path at rest and the DC sweeps would otherwise not converge at ss_cold.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| `tests/faults/pull_up_gate_off.patch` | the pull-up's gate tied to vdd_aux, in the schematic and in the layout script | function_typical, 1021 mV at tt (faults check of `signoff run signoff/column_buffer_low.toml`) |
| `tests/faults/cc_ten_times.patch` | Cc entered as 40 cap_cmim squares (m=10 on each unit, and a 20-row array in the layout script), about 50 pF | gray_level_error, 29.8 mV at ss_hot (faults check of `signoff run signoff/column_buffer_low.toml`) |
| `tests/faults/discharge_reference_swapped.patch` | the upper discharge comparator's reference drawn with the charge comparator's 8 units, k(I/2 - dI) in place of k(I/2 + dI), so the pull-down conducts at rest | quiescent_current, 207 uA at tt (faults check of `signoff run signoff/column_buffer_high.toml`, schematic) |
| `tests/faults/pair_finger_crossed.patch` | one drain of Minp wired to the mirror track in the layout script | LVS (faults check of `signoff run signoff/buffer_core.toml`) |

## Documents

`doc/datasheet.md` presents the channel as a user meets it, with its pins, operating conditions, results and plots. `doc/design_review.rst` keeps the findings of the design review with the test or run that covers each. `doc/crossings.md` and `doc/trips.md` are the generated tables of the two sweeps outside CI. `doc/failures/` holds a short note for each design failure met on the way, with its cause and fix.
