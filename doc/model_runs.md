# Model runs

The real-number model (model/alkrest_column.sv) has the macro's ports and runs the control logic of rtl/alkrest_ctrl.sv unchanged. Its line follows the charge equation. After each trial CL is VREF plus VDDL times the sum over every plate of its capacitance and its step, divided by Ct, and the comparator decides the sign of CL minus RL plus its offset after its delay. The model bench takes Cu, Ct, the offset and the delay from transistor runs of its own at each corner, runs the model in Icarus with them, and compares the model's line step with the transistor line's step on row model_lsb (3% at most).

This page describes the model bench and the records that CI does not run, and gives their results. Every figure comes from the working tree, with the comparator simulated from its capacitance extraction and every other block from its schematic with junction areas and estimated wire loads.

## Model parameters

| Parameter | Meaning | Where the bench takes it from |
|---|---|---|
| CU | One unit's capacitance | Charge into a held line while the DAC's bit 0 plate falls (bench/model_charge.sp). The DAC's unit is the cell's drawn unit |
| CT | Everything on CL, the comparator held in reset, the precharge switch and the 30 fF wire among it | The line's step when a 5 um square cap_mim_m3_1 is stepped onto it (bench/model_probe.sp), with the probe's own capacitance from a charge run (bench/model_charge.sp) |
| OFFSET | Added to CL minus RL, minus the comparator's trip point | A nominal run of the offset bench's ramp, 20 mV wide at 0.5 mV a period (bench/model_offset.sp) |
| DELAY_NS | Clock to output | The delay bench's deck at 10 mV overdrive (bench/model_delay.sp) |
| cell_cap, dac_cap, half_cap | Each plate's own capacitance, drawn units of CU unless a bench overwrites them | Written by the yield record |
| offset | The comparator's offset in the current conversion, OFFSET unless a bench overwrites it | Written by the yield record |

The transistor step comes from bench/model_line.sp, which is the line as it stands in the column. It holds 15 bitcells with their weights set to one, their activation drivers, the DAC at its precharge levels, the precharge switch released at the falling edge of cycle 0, the comparator held in reset, and the 30 fF wire. One more row rises at each rising edge, and CL is read half a period later, where a decision would be made. The step is the least-squares slope over the counts 0 to 15. None of the runs that give CU and CT uses this step, so the comparison is no identity.

alkrest/model.py runs the five decks and the model, and prints `lsb_error_pct`, 100 times the magnitude of the model's step less the transistor step, over the transistor step. The model's step is read the same way from its own line (dut.cl) at the first decision of real conversions of the counts 0 to 15, in tb/alkrest_model_conversion_tb.sv. Any failed simulation, missing figure or unreadable line stops the bench with an error.

## Model bench results

All five corners come from `make model-bench MODEL_RUNS=build/work/model/runs`, which runs `signoff sim signoff/alkrest.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 3 --out build/work/model/runs/bench`. You repeat one corner with `signoff sim signoff/alkrest.toml model --corner CORNER --out FOLDER`.

| Corner | lsb_error_pct | Transistor step (mV) | Smallest and largest single step (mV) | Model step (mV) | Cu (fF) | Ct (fF) | Ct in units | Trip point (mV) | Delay (ns) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.165 | 52.932 | 52.744, 53.235 | 52.845 | 14.047 | 478.46 | 34.06 | 0.50 | 1.028 | 0.60 |
| ss_cold | 0.014 | 47.848 | 47.651, 48.134 | 47.855 | 16.799 | 561.66 | 33.43 | 0.50 | 1.512 | 0.63 |
| ff_hot | 0.471 | 56.257 | 55.944, 56.536 | 55.992 | 11.622 | 404.75 | 34.83 | -0.50 | 0.826 | 0.61 |
| sf_cold | 0.133 | 47.124 | 46.932, 47.395 | 47.187 | 14.040 | 476.06 | 33.91 | 0.50 | 1.266 | 0.67 |
| fs_hot | 0.150 | 46.989 | 46.832, 47.286 | 47.059 | 14.040 | 477.35 | 34.00 | 0.50 | 1.280 | 0.60 |

Every corner meets the 3% row, the worst being 0.47% at ff_hot. The trip point is read to the 0.5 mV step of the short ramp, so its printed value is the middle of the step in which the comparator flipped. The model converted every count to its own code at every corner.

Ct is about 34 units, not the 36 of the design budget, because the comparator in reset, the switch and its dummy add only about 20 fF to the 30.5 units and the 30 fF wire. A model that divides by the 30.5 drawn units instead of Ct therefore reads 11.5% high at tt rather than 18%, and still fails the row. tests/test_model.py runs exactly that model in Icarus against the tt transistor step above.

## Planted fault

tests/faults/bitcell_unit_capacitor_short_length.patch types the bitcell's unit capacitor 2.25 um long instead of 2.5 um. Each cell then has 9.4% less modelled area than a DAC unit, from which the bench takes Cu. signoff/alkrest.toml names it as a fault of row model_lsb. The patch was applied with `patch -p1` to a copy of the tree in build/work/model/copy, where `signoff sim signoff/alkrest.toml model --corner tt,ss_cold -j 2 --out build/work/model/fault` gave the figures below.

| Corner | lsb_error_pct | Transistor step (mV) | Model step (mV) | Ct (fF) |
|---|---|---|---|---|
| tt | 10.257 | 50.004 | 55.132 | 458.61 |
| ss_cold | 10.055 | 45.328 | 49.886 | 538.79 |

## Codes against count at each corner

`make model-codes MODEL_RUNS=build/work/model/runs` converts the counts 0 to 15 with every weight one and the rows 0 to N-1 active, with each corner's parameters from the model bench runs above. Every corner returned the codes 0 to 15 in order, each with VALID high.

| Corner | VDD (V) | Right codes |
|---|---|---|
| tt | 1.80 | 16 of 16 |
| ss_cold | 1.60 | 16 of 16 |
| ff_hot | 1.95 | 16 of 16 |
| sf_cold | 1.60 | 16 of 16 |
| fs_hot | 1.60 | 16 of 16 |

## Random weights and activations

`make model-random MODEL_RUNS=build/work/model/runs` converts every count 0 to 15 eight times at each corner, 128 conversions, each from new random weights and activations (seed 1). For each conversion the rows where both are one are drawn first, and every other row takes one of the other three pairs at random. The bench writes the weights through the write port and lets one whole conversion pass before the conversion that is checked.

| Corner | Conversions | Right codes with VALID high |
|---|---|---|
| tt | 128 | 128 |
| ss_cold | 128 | 128 |
| ff_hot | 128 | 128 |
| sf_cold | 128 | 128 |
| fs_hot | 128 | 128 |

## Right-code yield

`make model-yield MODEL_RUNS=build/work/model/runs` draws 1000 samples at each corner (seed 1). Each sample has its own comparator trip point, drawn from a normal distribution with the mean and sigma of the offset bench's 30 samples at that corner (`make model-offset`, which runs `signoff sim signoff/alkrest.toml comparator_offset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30 -j 3 --out build/work/model/runs/offset`). Every drawn unit has its own mismatch of 0.47% divided by the square root of its modelled area in um2 (0.177% for a unit, 0.251% for the half unit), and each DAC bit adds up its own units. Each sample converts every count 0 to 15 from a random set of rows. The margin of a decision is CL minus RL plus the offset, signed so that it is positive when the decision is right.

| Corner | Offset mean (mV) | Offset sigma (mV) | Right codes | Samples with every code right | Worst margin (mV) | Worst margin (LSB) |
|---|---|---|---|---|---|---|
| tt | -0.965 | 2.281 | 16000 of 16000 | 1000 | 18.30 | 0.346 |
| ss_cold | -0.865 | 2.152 | 16000 of 16000 | 1000 | 16.32 | 0.341 |
| ff_hot | -1.465 | 2.480 | 16000 of 16000 | 1000 | 18.76 | 0.335 |
| sf_cold | -1.199 | 2.433 | 16000 of 16000 | 1000 | 14.79 | 0.313 |
| fs_hot | -0.849 | 2.510 | 16000 of 16000 | 1000 | 14.84 | 0.315 |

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

The planted fault was checked here at tt and ss_cold only. CI applies it and runs the model bench at every corner. The model bench and the records ran at the five locked corners only, not at the crossing corners of bench/crossings.toml. The offset samples behind the yield come from the extracted comparator at those five corners.
