# azul-column

azul-column is a class-AB output buffer for the lower-half channel of a TFT-LCD source driver, on IHP SG13G2 sg13_hv devices at 3.3 V. It drives a 0.2 to 1.5 V step into a 680 pF column and settles to 2.6 mV in 5 us, while the whole channel draws at most 40 uA at rest.

The core is a two-stage Miller amplifier connected for unity gain. A PMOS input pair with an NMOS mirror load drives an NMOS common-source output (M10) whose pull-up is a 19 uA PMOS source (M9), so the output sinks hard but sources little. Two transient-sensing current comparators fix the rising edge without raising the rest current, after Lu and Lee, "A Low-Power High-Speed Class-AB Buffer Amplifier for Flat-Panel-Display Application", Section II. Each compares a half-scale copy of the inn branch of the pair against a PMOS copy of k(I/2 ± dI). When the input and the output differ by more than 2dI/gm1 (about 17 mV at tt, by hand from the sizes), one comparator node falls or rises and drives its auxiliary pull-up or pull-down gate directly, so the driver's current tapers to zero at the edge of the dead band. At rest both drivers are off.

The Miller capacitor sets the speed of every large step, because its charge Cc·dV must pass through a first stage that gives at most the tail current. Cc is therefore small (5 pF of cap_cmim) with a 51 kohm rppd nulling resistor on the 100 pF output pole, and the drivers are sized to the current the ladder takes when it slews at about I/Cc. In the settle bench at tt they peak at 1.7 mA (pull-up) and 1.1 mA (pull-down). Stronger drivers only lift stage1 through Cc and leave it to crawl back on 2dI (see doc/failures).

```
 in --[20 kohm DAC]--> inp +------------+ stage1 +---------------+ out
                           | input_pair |------->| second_stage  |---+--[100 ohm]--+-- ... --+ far end
                  +--> inn | PMOS pair, |        | M10, M9,      |   |           68 pF     68 pF
                  |        | NMOS load  |        | Cc + Rz       |   |
                  |        +------------+        +---------------+   |
                  |              | mirror                            |
                  |      +-------+-----------+                       |
                  |      |     up_gate       |                       |
                  |  charge_comparator <-> discharge_comparator      |
                  |   pull-up (vdd_aux)   down_gate  pull-down (vss_aux)
                  |      |                   |                       |
                  +------+-------------------+-----------------------+
                            out (near end), fed back to inn

 iref (1 uA sink, 10 Mohm) --> bias_mirror --pbias--> tail, M9, comparator references
```

## Cells

The five leaf cells are xschem schematics in `xschem/`, netlisted into `build/` by `make netlist`. The two levels above are SPICE in `spice/`.

| cell | ports | contents |
|---|---|---|
| bias_mirror | vdd iref pbias | PMOS diode (5 unit fingers of 4u/3u) on the 1.26 uA reference, rppd to the bias line |
| input_pair | vdd vss inp inn pbias mirror stage1 | tail (7.56 uA), 160u/1u PMOS pair with bulk at vdd, 6u/10u NMOS mirror load |
| second_stage | vdd vss stage1 pbias out | M10 160u/0.5u, M9 (18.9 uA), Rz 0.5u by 100u rppd (50.9 kohm), Cc 58u square cap_cmim (5 pF) |
| charge_comparator | vdd vss vdd_aux mirror pbias out up_gate down_gate | reference k(I/2 + dI), half-scale copy, lock-out PMOS, 14u pull-up |
| discharge_comparator | vdd vss vss_aux mirror pbias out down_gate up_gate | reference k(I/2 - dI), half-scale copy, lock-out NMOS, 4u pull-down |
| buffer_core | inp inn out iref vdd vss vdd_aux vss_aux | the five leaves wired, the block that will be drawn |
| column_buffer_low | in out iref vdd vss | buffer_core with inn tied to out and the driver pins on vdd and vss |

Every ratio is set from the real reference current. The bench sinks 1 uA from iref with 10 Mohm in parallel, so the diode carries 1.26 uA. The PMOS sources are multiples of its 4u/3u finger: tail 30, M9 75, charge reference 9 and discharge reference 6 (k = 0.5, dI = 20% of kI/2). The currents in parentheses above are printed at tt by the quiescent bench (tail_ua, source_ua) and the Rz value by the noise bench (rz_kohm), schematic. Junction areas come from the kit's MOS subcircuit, which computes them from w and ng when they are left at zero (the quiescent bench prints one). The long nets carry estimated wire loads (cap_cpara) until the core is drawn.

## Results

Each figure is from the schematic, in the run `signoff run signoff/column_buffer_low.toml` of this revision, at the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot). Where a row is held at one corner only, that corner is named.

| row | limit | worst | where | status |
|---|---|---|---|---|
| settling_rise | at most 5 us | 3.55 us | ff_hot | met, schematic |
| settling_fall | at most 5 us | 2.52 us | ss_cold | met, schematic |
| quiescent_current | at most 40 uA | 31.2 uA | tt | met, schematic |
| aux_static_current | at most 1 uA | 0.0025 uA | ff_hot, 30 samples | met, schematic |
| offset_systematic | at most 2 mV | 1.18 mV | ff_hot | met, schematic |
| offset_sigma | at most 1.7 mV | 0.80 mV | tt, 40 samples | met, schematic |
| phase_margin_lumped | at least 45 deg | 54.9 deg | ss_cold | met, schematic |
| phase_margin_ladder | at least 45 deg | 81.7 deg | ff_hot | met, schematic |
| function_typical | at most 2.5 mV | 0.00003 mV | tt | met, schematic |
| function | at most 2.5 mV | 0.0004 mV | ss_hot | met, schematic |
| gray_level_error | at most 2.5 mV | none | | open, the model is not built |
| model_agreement | at most 15% | none | | open, the model is not built |
| settling_rise_fast (stretch) | at most 2.5 us | 3.42 us | tt | missed, schematic |
| settling_fall_fast (stretch) | at most 2.5 us | 2.36 us | tt | met, schematic |
| output_noise (stretch) | at most 200 uV | 23.2 uV | ff_hot | met, schematic |

The rows that the specification holds after extraction (settling, static driver current, phase margin) are so far shown on the schematic only, because the core is not drawn yet. Everything that is not built or not met is listed in `signoff/pending`, which CI prints. The settle bench at tt also gives stage1 within 10 mV of rest when the pull-up releases and within 63 mV when the pull-down releases, an M10 peak of 1.2 mA, and 0.002 pC through the opposite driver. In the function bench at ff_hot a 0.27 V fall lets the pull-up conduct briefly (1.4 pC against the 184 pC the step moves), which the review table keeps open.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Python 3 with NumPy and pytest, and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at every corner and judges each figure against the locked limits in `signoff/column_buffer_low.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make sim     # settle bench at tt, with its figures
make check   # tests of the project's own measurement code, then the whole signoff run
```

`make check` is the test command that CI runs. The whole sign-off run takes about 20 s on 8 cores.

## Benches

Every bench is a plain ngspice deck in `benches/`. The DAC source is 20 kohm with 10 ns edges, and the column is a ladder of ten R-first sections, 1 kohm and 680 pF in all, read at its far end.

| bench | what it does | figures |
|---|---|---|
| settle | 0.2, 1.5, 0.2 V levels of 25 us | rise_us, fall_us, stage1_rise_mv, stage1_fall_mv, sink_peak_ma, up_peak_ma, down_peak_ma, opposite_rise_pc, opposite_fall_pc |
| quiescent | input at 0.85 V, 30 us transient | supply_ua, ref_diode_ua, tail_ua, source_ua, pair_drain_area_um2 |
| aux_static | input held at 0.2, 0.85 and 1.5 V for 40 us each | current_ua, up_gate_rest_v, down_gate_rest_v |
| offset | DC sweep over 0.2 to 1.5 V | systematic_mv, mid_mv, pair_vsd_v (at 0.2 V), tail_vsd_v (at 1.5 V) |
| stability | loop broken at inn by a series source, ladder and 100 pF, input at 0.2, 0.85 and 1.5 V | ladder_deg, lumped_deg, ladder_crossover_khz |
| function | supply ramp from 0 V with no operating point, then 16 lines at 97.8 kHz with steps from 20 mV to full scale both ways | line_error_mv, opposite_charge_pc (from `benches/line_error.py`) |
| noise | .noise at 0.85 V, far end, 1 Hz to 1 MHz | output_uvrms, rz_kohm, rppd_noise_ratio |

The output noise includes the DAC source's 20 kohm. The noise bench also checks that the kit's rppd gives the thermal noise of an ideal resistor of the same value (rppd_noise_ratio = 1). `benches/line_error.py` is the one measurement made outside ngspice, and `tests/test_line_error.py` tests it on synthetic cases with known answers.

## Planted fault

`tests/faults/pull_up_gate_off.patch` ties the pull-up's gate to its supply. The sign-off run applies it to a copy and checks that function_typical fails, which it does with a line error of 1026 mV at tt (faults check of the same signoff run).

## Documents

`doc/design_review.rst` keeps the findings of the design review with the test or run that covers each. `doc/failures/` holds a short note for each design failure met on the way, with its cause and fix.
