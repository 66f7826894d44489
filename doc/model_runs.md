# Model runs

The real-number model (model/alkrest_column.sv) has the macro's ports and runs the control logic of rtl/alkrest_ctrl.sv unchanged. Its line follows the charge equation. After each trial CL is VREF plus VDDL times the sum over every plate of its capacitance and its step, divided by Ct, and the comparator decides the sign of CL minus RL plus its offset after its delay. The model bench takes Cu, Ct, the offset and the delay from transistor runs of its own at each corner, runs the model in Icarus with them, and compares the model's line step with the transistor line's step on row model_lsb (3% at most). Row model_codes counts the model's own wrong codes in the same run, none allowed at any corner, so that a broken offset or delay in the model fails a row.

This page describes the model bench and the records that CI does not run, and gives their results. Unless a section says otherwise, every figure comes from commit f7683f2, with the comparator simulated from its capacitance extraction and every other block from its schematic with junction areas and estimated wire loads. Those records were taken on the line from its schematics, before it was drawn, and were not run again on the drawn line. The model bench's figures on the drawn line's extraction, from the clean-clone CI run on commit bafb80d, are in doc/datasheet.md (Model) and in the results table of README.md.

## Model parameters

| Parameter | Meaning | Where the bench takes it from |
|---|---|---|
| CU | One unit's capacitance | Charge into the held, extracted line while the drawn DAC's bit 0 plate falls (bench/model_charge.sp). The DAC's unit has the cell unit's geometry and the same fringe from CL to its plate |
| CT | Everything on CL, the comparator held in reset, the precharge switch and the extracted wire among it | The line's step when a 5 um square cap_mim_m3_1 is stepped onto it (bench/model_probe.sp), with the probe's own capacitance from a charge run (bench/model_charge.sp) |
| OFFSET | Added to CL minus RL, minus the comparator's trip point | A nominal run of bench/model_offset.sp, which resolves the trip point to 0.1 mV (below) |
| DELAY_NS | Clock to output | The delay bench's deck at 10 mV overdrive (bench/model_delay.sp) |
| cell_cap, dac_cap, half_cap | Each plate's own capacitance, drawn units of CU unless a bench overwrites them | Written by the yield record |
| offset | The comparator's offset in the current conversion, OFFSET unless a bench overwrites it | Written by the yield record |

The transistor step comes from bench/model_line.sp, which is the line as it stands in the column. It holds 15 bitcells with their weights set to one, their activation drivers, the DAC at its precharge levels, the precharge switch released at the falling edge of cycle 0, the comparator held in reset, and the 30 fF wire. One more row rises at each rising edge, and CL is read half a period later, where a decision would be made. The step is the least-squares slope over the counts 0 to 15. None of the runs that give CU and CT uses this step, so the comparison is no identity.

The offset deck ramps the difference of the comparator's inputs from -20 mV to 20 mV by 1 mV a clock period. It then runs again from half a step below the step in which the comparator flipped to half a step above it, by 0.1 mV a period, and prints the middle of the 0.1 mV step in which the comparator flipped. It prints nothing if either search finds no flip, if the first decision is high, or if the last low and first high decisions of the second search are not 0.1 mV apart, and the bench then stops with an error.

alkrest/model.py runs the five decks and the model, and prints `lsb_error_pct`, 100 times the magnitude of the model's step less the transistor step, over the transistor step, and `model_code_errors`, the counts 0 to 15 that the model returns with a wrong code or with VALID low. The model's step is read the same way from its own line (dut.cl) at the first decision of real conversions of the counts 0 to 15, in tb/alkrest_model_conversion_tb.sv. Any failed simulation, missing figure or unreadable line stops the bench with an error.

## Model bench results

All five corners come from the model bench of the clean-clone CI run of commit f7683f2, and `make model-records MODEL_JOBS=6` on the same commit, which runs `signoff sim signoff/alkrest.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 6 --out build/model/runs/bench`, gave the same figures. You repeat one corner with `signoff sim signoff/alkrest.toml model --corner CORNER --out FOLDER`.

| Corner | lsb_error_pct | Transistor step (mV) | Model step (mV) | Cu (fF) | Ct (fF) | Ct in units | Trip point (mV) | Delay (ns) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.145 | 52.934 | 52.858 | 14.047 | 478.34 | 34.05 | -0.50 | 1.073 | 0.58 |
| ss_cold | 0.033 | 47.849 | 47.865 | 16.799 | 561.53 | 33.43 | -0.50 | 1.574 | 0.62 |
| ff_hot | 0.381 | 56.243 | 56.029 | 11.622 | 404.49 | 34.80 | -0.50 | 0.867 | 0.60 |
| sf_cold | 0.158 | 47.125 | 47.199 | 14.040 | 475.93 | 33.90 | -0.50 | 1.283 | 0.65 |
| fs_hot | 0.191 | 46.987 | 47.077 | 14.040 | 477.17 | 33.99 | -0.50 | 1.354 | 0.62 |

Every corner meets the 3% row, the worst being 0.38% at ff_hot. The model converted every count to its own code at every corner. The trip points in this table come from the earlier offset deck, which moved the difference by 1 mV a period (not 0.5 mV, as this page said before), so each is the middle of the 1 mV step in which the comparator flipped.

Ct is about 34 units, not the 36 of the design budget, because the comparator in reset, the switch and its dummy add only about 20 fF to the 30.5 units and the 30 fF wire. A model that divides by the 30.5 drawn units instead of Ct therefore reads 11.5% high at tt rather than 18%, and still fails the row. tests/test_model.py runs exactly that model in Icarus against a tt transistor step typed from a run before the comparator's fourth energy attempt (52.932 mV).

## Trip point to 0.1 mV

The offset deck's second search gave the trip points below. They come from `signoff sim signoff/alkrest.toml model --corner tt --out build/work/model_tt` and `signoff sim signoff/alkrest.toml model --corner ss_cold,ff_hot,sf_cold,fs_hot -j 2 --out build/work/model_corners`, whose circuits are those of commit f7683f2. Every other figure of those runs equals the table above, and row model_codes read 0 at every corner.

| Corner | Trip point, 1 mV search (mV) | Trip point, 0.1 mV search (mV) | Offset deck analysis, both searches (s) |
|---|---|---|---|
| tt | -0.497 | -0.347 | 8.2 + 4.5 |
| ss_cold | -0.497 | -0.147 | 11.5 + 7.3 |
| ff_hot | -0.497 | -0.747 | 12.3 + 6.8 |
| sf_cold | -0.497 | -0.647 | 10.2 + 4.6 |
| fs_hot | -0.497 | -0.047 | 9.1 + 4.1 |

The analysis times were taken while other simulations shared the machine.

## Code row

Row model_codes failed when the model's delay was set beyond half a period. With DELAY_NS at 15 ns in place of the measured delay, set by a change to alkrest/model.py for this one run that was not kept, `signoff sim signoff/alkrest.toml model --corner tt --out build/work/model_delay15` printed model_code_errors = 15, and the row failed, while model_lsb passed at 0.1446%. tests/test_model.py runs the same model in Icarus and expects 15 wrong codes.

## Planted fault

tests/faults/bitcell_unit_capacitor_short_length.patch types the bitcell's unit capacitor 2.25 um long instead of 2.5 um. Each cell then has 9.4% less modelled area than a DAC unit, from which the bench takes Cu. signoff/alkrest.toml names it as a fault of row model_lsb, and the faults check of the CI run of f7683f2 caught it. Before the comparator's fourth energy attempt the patch was applied with `patch -p1` to a copy of the tree, where `signoff sim signoff/alkrest.toml model --corner tt,ss_cold -j 2` gave the figures below.

| Corner | lsb_error_pct | Transistor step (mV) | Model step (mV) | Ct (fF) |
|---|---|---|---|---|
| tt | 10.257 | 50.004 | 55.132 | 458.61 |
| ss_cold | 10.055 | 45.328 | 49.886 | 538.79 |

## Codes against count at each corner

`make model-records` converts the counts 0 to 15 with every weight one and the rows 0 to N-1 active, with each corner's parameters from the model bench runs above (its step `make model-codes`). Every corner returned the codes 0 to 15 in order, each with VALID high.

| Corner | VDD (V) | Right codes |
|---|---|---|
| tt | 1.80 | 16 of 16 |
| ss_cold | 1.60 | 16 of 16 |
| ff_hot | 1.95 | 16 of 16 |
| sf_cold | 1.60 | 16 of 16 |
| fs_hot | 1.60 | 16 of 16 |

## Random weights and activations

The step `make model-random` converts every count 0 to 15 eight times at each corner, 128 conversions, each from new random weights and activations (seed 1). For each conversion the rows where both are one are drawn first, and every other row takes one of the other three pairs at random. The bench writes the weights through the write port and lets one whole conversion pass before the conversion that is checked.

| Corner | Conversions | Right codes with VALID high |
|---|---|---|
| tt | 128 | 128 |
| ss_cold | 128 | 128 |
| ff_hot | 128 | 128 |
| sf_cold | 128 | 128 |
| fs_hot | 128 | 128 |

## Right-code yield

The step `make model-yield` draws 1000 samples at each corner (seed 1). Each sample has its own comparator trip point, drawn from a normal distribution with the mean and sigma of the offset bench's 30 samples at that corner (`make model-offset`, which runs `signoff sim signoff/alkrest.toml comparator_offset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30 -j 6 --out build/model/runs/offset`). Every drawn unit has its own mismatch of 0.47% divided by the square root of its modelled area in um2 (0.177% for a unit, 0.251% for the half unit), and each DAC bit adds up its own units. Each sample converts every count 0 to 15 from a random set of rows. The margin of a decision is CL minus RL plus the offset, signed so that it is positive when the decision is right.

| Corner | Offset mean (mV) | Offset sigma (mV) | Right codes | Samples with every code right | Worst margin (mV) | Worst margin (LSB) |
|---|---|---|---|---|---|---|
| tt | -1.282 | 2.742 | 16000 of 16000 | 1000 | 16.58 | 0.314 |
| ss_cold | -1.199 | 2.653 | 16000 of 16000 | 1000 | 14.45 | 0.302 |
| ff_hot | -1.632 | 2.858 | 16000 of 16000 | 1000 | 17.45 | 0.311 |
| sf_cold | -1.649 | 2.802 | 16000 of 16000 | 1000 | 13.22 | 0.280 |
| fs_hot | -0.982 | 2.999 | 16000 of 16000 | 1000 | 13.22 | 0.281 |

The model has no kickback, charge injection, plate settling or noise, so this yield covers offset and unit mismatch alone. The column bench's smallest decision overdrive on transistors is given in the README.

## Result files

`make model-records` runs the model bench and the offset bench at every corner and then every record. The make variables MODEL_RUNS (run folders, default build/model/runs), MODEL_RECORDS (CSV folder, default build/model), MODEL_CORNERS, MODEL_JOBS and MODEL_SEED change where and how they run. The records write these files.

| File | Columns |
|---|---|
| build/model/parameters.csv | corner, vdd_v, cu_f, ct_f, offset_v, delay_ns, transistor_lsb_v, model_lsb_v, lsb_error_pct |
| build/model/codes_by_corner.csv | corner, vdd_v, count, code, valid, line_bit3_v (CL at the first decision) |
| build/model/transfer_CORNER.csv, one a corner | count, code, valid, line_bit3_v |
| build/model/random_codes.csv | corner, weights_hex, activations_hex, count, code, valid, right |
| build/model/yield_samples.csv | corner, sample, trip_mv, wrong_codes, worst_margin_mv |
| build/model/yield_summary.csv | corner, samples, offset_mean_mv, offset_sigma_mv, right_code_share, samples_all_right, worst_margin_mv, worst_margin_lsb, lsb_mv |

## What was not run

The records of codes against count and of random weights and activations were not made again after the offset deck's second search was added, so they still use the trip points of the 1 mV search. The yield draws its trip points from the offset bench's samples, not from the model bench. The planted fault was checked by hand at tt and ss_cold only. CI applies it and runs the model bench at every corner. The model bench and the records ran at the five locked corners only, not at the crossing corners of bench/crossings.toml. The offset samples behind the yield come from the extracted comparator at those five corners.
