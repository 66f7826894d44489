# Design review runs

These runs answer items 8, 11, 12, 25, 30 and 33 to 35 of the design review table. They are longer or more special than CI needs, so their benches sit in bench/crossings.toml, bench/column_gear.toml and bench/comparator_variants.toml, outside signoff/, and you run them with make targets from bench/review.mk and the Makefile. The comparator is simulated from the capacitance extraction of its kept layout, the one with the input pair's end dummies on VSS. The runs of commit 546fb36 and later simulate the compute line (cells, DAC, precharge and replica) from the capacitance extraction of layout/line.py, and the other blocks from their schematics. Each section names the commit whose line it ran. The logic is the synthesised netlist that `make logic` writes, simulated with the kit's cell SPICE. The column, wake and PD pulse decks put a breakpoint every 100 ps across each decision (bench/decision_steps.inc and the PD pulse bench's own guard).

| Target | Runs | Bench |
|---|---|---|
| `make review-wake-phases` | Wake-up at ss_cold at three release phases | bench/wake.sp |
| `make review-pd-pulses` | PD pulses of 0.1, 0.3, 1 and 3 ns at ff_hot and ss_cold | bench/pd_pulse.sp |
| `make review-clock-stop` | Clock stopped for 10 us with PD low at ff_hot | bench/clock_stop.sp |
| `make review-plate-settle` | One cell's plate settling at the five locked corners | bench/plate_settle.sp |
| `make review-coupling` | The whole column at tt with the gear integrator, writing idle rows during conversions | bench/column_coupling.sp, bench/column_gear.toml |
| `make review-100mhz` | The whole column at 100 MHz at sf_cold, ff_hot and fs_hot, and its line settling with the gear integrator at the five locked corners | bench/column.sp, bench/column_gear.toml |
| `make review-runs` | All of the above | |
| `make clock-variants` | The column at sf_cold with each clock-path device of the comparator 25% narrower and 25% wider | bench/column.sp |

Each review run writes its log to build/crossings/review/NAME.log, which begins with the exact command and ends with the exit status, and keeps its run folder beside it. The make targets run at most three benches at a time (`CROSSINGS_JOBS`), one ngspice thread each.

## Wake-up at both release phases

The wake bench measures the power-good delay in a short first run, then searches in four short runs, within the first eighth of the clock period, for the phase at which power-good just misses the synchroniser's sampling edge, and releases PD there. That is the worst phase, because the logic then leaves reset almost two full periods after power-good. The bench's parameter `release_shift` (default 0) moves the final release away from that phase, so you can compare phases without touching the search. A release half a period later must read 10 ns less, and a release 1 ns earlier, where power-good rises just before the sampling edge, must read 19 ns less (one period less the 1 ns).

| Run | Command | Power-good after the pin's edge | wake_ns | Less than the worst phase | Expected |
|---|---|---|---|---|---|
| Worst phase | `signoff sim bench/crossings.toml wake --corner ss_cold -j 1` | 0.84 ns | 245.79 | | |
| Half a period later | same, with `--at release_shift=10n` | 10.83 ns | 235.79 | 10.00 ns | 10 ns |
| Just before the sampling edge | same, with `--at release_shift=-1n` | 19.89 ns | 226.79 | 19.00 ns | 19 ns |

Both differences match the expected part of a period to within 10 ps, so the search finds the worst phase. All three runs returned code 9 as VALID rose and meet the 300 ns wake-up limit.

## Power-down pulses

The pd_pulse bench starts, as the wake bench does, from collapsed rails with weights that give a count of 9. A short first run times power-good's return after a probe pulse, and four short runs then narrow the release phase at which power-good just misses the synchroniser's sampling edge. The final run aims power-good 0.5 ns past that phase, drives one PD pulse through the pin's 1 kohm source once the column gives valid codes, and ends 300 ns after the pulse. The pulse width is taken at half amplitude with 100 ps edges (the 0.1 ns pulse is a triangle held 1 ps at its top). A guard source puts a breakpoint every 50 ps where the headers turn on, and alkrest/interruption.py checks the largest step there. It reads CODE and VALID 1 ns before every rising clock edge and wherever VALID reaches 90% of the supply, counts each reading with VALID high and a CODE other than 9, and reads each cell at the end. It gives no restart figure unless the logic left reset one edge late, which shows that the worst phase was hit. The 0.1 ns case at ss_cold and ff_hot is also a CI row (pd_pulse_restart, pd_pulse_weights and pd_pulse_valid_codes).

| Figure | Meaning |
|---|---|
| pg_low_ns | Power-good low time after the pulse |
| pg_phase_ns | Power-good's return after the clock edge at the pin |
| valid_dropped | 1 when VALID fell after the pulse |
| recovery_ns | From the pulse's rising edge to VALID high again with code 9 |
| valid_errors | Readings with VALID high and a wrong CODE after the pulse |
| weights_kept | 1 when every cell holds its weight at the end |
| right | 1 only with no wrong reading, VALID high with code 9 at the end, and every weight kept |

| Corner | Width | pg_low_ns | pg_phase_ns | valid_dropped | recovery_ns | valid_errors | weights_kept | right | Analysis minutes |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 0.1 ns | 9.36 | 1.10 | 1 | 249.36 | 0 | 1 | 1 | 4.8 |
| ff_hot | 0.3 ns | 9.36 | 1.20 | 1 | 249.27 | 0 | 1 | 1 | 4.9 |
| ff_hot | 1 ns | 9.36 | 1.36 | 1 | 249.10 | 0 | 1 | 1 | 5.1 |
| ff_hot | 3 ns | 9.35 | 0.95 | 1 | 249.51 | 0 | 1 | 1 | 5.3 |
| ss_cold | 0.1 ns | 18.54 | 1.11 | 1 | 259.86 | 0 | 1 | 1 | 5.8 |
| ss_cold | 0.3 ns | 18.54 | 1.11 | 1 | 259.86 | 0 | 1 | 1 | 5.3 |
| ss_cold | 1 ns | 18.54 | 1.12 | 1 | 259.84 | 0 | 1 | 1 | 5.2 |
| ss_cold | 3 ns | 18.54 | 1.13 | 1 | 259.84 | 0 | 1 | 1 | 6.4 |

Each row is `signoff sim bench/crossings.toml pd_pulse --corner CORNER --at pulse_width=WIDTH -j 1` (WIDTH as 0.1n, 0.3n, 1n or 3n), run by `make review-pd-pulses`. Every pulse, down to 0.1 ns, reset the whole logic. Power-good fell, VALID fell after the pulse and stayed low until the codes were right again, no reading showed VALID high with a wrong code, and every weight was kept. Power-good stays low for the same time whatever the pulse width, 9.4 ns at ff_hot and 18.5 ns at ss_cold, within the 2 ns to 55 ns of the plan, and VALID returns within the 300 ns wake-up limit in the worst phase.

## Clock stop with PD low

The clock_stop bench wakes the column as pd_pulse does and finds, in a short first run, the last precharge release before 400 ns. It then stops the clock low a quarter period after that release and holds it there for 10 us, a whole number of periods, so the clock runs on in phase. At that point CL and RL float at VREF with all four decisions of the conversion still to come, which is the longest the line waits on its own charge. alkrest/interruption.py measures the line's drift over the pause and checks every reading after the clock runs again.

| Figure | ff_hot | Meaning |
|---|---|---|
| pause_us | 10.02 | Time between the last edge before the pause and the first after it |
| cl_drift_mv | 2.834 | Change of CL over the pause |
| difference_drift_mv | 0.418 | Change of CL minus RL over the pause, which the comparator sees |
| valid_errors | 0 | Readings with VALID high and a wrong CODE after the restart |
| valid_after | 20 | Readings with VALID high and code 9 after the restart (four conversions) |
| right | 1 | |

The run was `signoff sim bench/crossings.toml clock_stop --corner ff_hot -j 1`. The bench steps at most 1 ns, so that the 10 us pause stays quick to simulate. A cell that a coarse step flipped during the wake-up would show as a wrong code after the restart, and none did. The replica line takes most of the leakage as common mode. The difference of 0.418 mV is 0.008 LSB, taking the 51 mV step that one unit gives the line in the plate_settle deck at ff_hot. It was 0.087 mV before RL's capacitor returned through an NMOS, whose junction now leaks on RL's side of the capacitor. A straight-line extrapolation, which is an estimate and not a run, puts half an LSB of difference after about 0.6 ms.

## Plate settling

The plate_settle deck holds the drawn line's extraction with cell 0 storing 1, driven by its own activation driver. The other cells' activations stay off and the DAC's plates stay at their reset levels, so cell 0's unit sees the whole line's load. VDDL comes from the bench's supply through 1 ohm, so the deck times the cell alone, and the power_control bench covers VDDL's recovery from a step of 23 plates. The activation rises at 5 ns and falls at 25 ns. The step that the unit gives the line is one LSB, and the deck times each edge from ACTB's mid-level crossing to the last entry of CL into a band of 0.05 LSB about its final value. The budget is 7 ns at 50 MHz and 3.5 ns at 100 MHz, at ss_cold. `make review-plate-settle` ran these on the line of commit 546fb36.

| Corner | Command | step_mv | rise_ns | fall_ns | plate_settle_ns | Within 3.5 ns |
|---|---|---|---|---|---|---|
| tt | `signoff sim bench/crossings.toml plate_settle --corner tt -j 1` | 55.40 | 0.478 | 0.145 | 0.478 | yes |
| ss_cold | same, `--corner ss_cold` | 49.67 | 0.994 | 0.239 | 0.994 | yes |
| ff_hot | same, `--corner ff_hot` | 59.39 | 0.298 | 0.107 | 0.298 | yes |
| sf_cold | same, `--corner sf_cold` | 49.34 | 0.916 | 0.142 | 0.916 | yes |
| fs_hot | same, `--corner fs_hot` | 49.15 | 0.455 | 0.239 | 0.455 | yes |

At ss_cold one cell settles in 0.99 ns, within both budgets. The driver adds 0.05 to 0.10 ns before ACTB crosses mid-level. On the line from its schematics, with the rest of the line one MIM of 35 units, the same deck read 1.21 ns at ss_cold. The drawn line's step is larger, because its Ct is about 33 units, so the line moves faster for the same unit.

## Precharge settling

The precharge_settle deck holds two extracted lines with every activation off and the DAC's plates at reset, one from 15 LSB above VREF and one from 15 LSB below, and times each from the start of the precharge pulse to 0.05 LSB of VREF. `make review-precharge` ran it on the line of commit 546fb36.

| Corner | Command | settle_up_ns | settle_dn_ns | Within 10 ns |
|---|---|---|---|---|
| ss_cold | `signoff sim signoff/alkrest.toml precharge_settle --corner ss_cold` | 4.077 | 3.005 | yes |
| sf_cold | same, `--corner sf_cold` | 2.961 | 2.195 | yes |

## Writes during conversions

A write in the low half of a cycle must not move CL by more than 0.05 LSB. bench/column_coupling.sp is the column deck with the stimulus of alkrest.schedule's coupling plan: every row is written to one, then each of the counts 2, 7, 8 and 13 is converted on a random row set once quietly and once while the idle rows are written, one a cycle with alternating data, through the conversion's decisions. alkrest/column.py judges the code of every conversion whose writes landed only on idle rows, though VALID is low for it, and compares the lines' overdrive before each of its decisions with that of its quiet twin, the last earlier conversion with the same activations and count. `make review-coupling` ran it at tt with the gear integrator (`signoff sim bench/column_gear.toml column_coupling --corner tt -j 1`) on the line of commit 546fb36.

| Written conversions | Wrong codes among them | VALID high among them | Largest shift from the quiet twin (mV) | In LSB |
|---|---|---|---|---|
| 10 | 0 | 0 | 0.161 | 0.0031 |

The plan converts only four counts, so the same run prints code_errors = 12 for the twelve counts that it never converts. The trapezoidal integrator of the sign-off benches rings by a few millivolts from one time point to the next on the floating line, and the same comparison on a trapezoidal run read 2.87 mV at one decision and 0.24 mV a few time points later, so this record uses the gear integrator. The extraction agrees: the word lines, bit lines and storage nodes couple 0.14 fF into CL in all, which cannot move it by more than 0.51 mV.

## Clock-path variants at sf_cold

`make clock-variants` extracts the comparator (`signoff extract signoff/comparator.toml comparator`), and tools/clock_variants.py writes one netlist of that extraction for each clock-path device 25% narrower and one 25% wider, with the device's diffusion areas scaled and its perimeters moved by the change of width. A clock-path device is any device whose gate is on EN, CLK, enb, eval0, evalb or eval, and the fingers of one device change together. A minimum-width device cannot be drawn narrower, so its narrow variant keeps its 0.42 um and takes a channel longer by the inverse factor (0.2 um), which weakens it by the same ratio. bench/comparator_variants.toml then runs the column at sf_cold with each netlist as the comparator, and tools/variants_table.py writes the table below from the runs' logs. The reference row is the extraction itself.

| Variant | Wrong codes | VALID errors | Smallest overdrive (mV) | Analysis minutes |
|---|---|---|---|---|
| reference | 0 | 0 | 20.71 | 14.5 |
| n_CLK_VSS_eval0_narrow | 0 | 0 | 20.73 | 13.6 |
| n_CLK_VSS_eval0_wide | 0 | 0 | 20.72 | 14.6 |
| n_EN_VSS_enb_narrow | 0 | 0 | 20.72 | 13.4 |
| n_EN_VSS_enb_wide | 0 | 0 | 20.68 | 13.4 |
| n_enb_VSS_eval0_narrow | 0 | 0 | 20.71 | 12.3 |
| n_enb_VSS_eval0_wide | 0 | 0 | 20.69 | 12.4 |
| n_eval0_VSS_evalb_narrow | 0 | 0 | 20.69 | 13.0 |
| n_eval0_VSS_evalb_wide | 0 | 0 | 20.69 | 12.1 |
| n_eval_VSS_tail_narrow | 0 | 0 | 20.68 | 11.9 |
| n_eval_VSS_tail_wide | 0 | 0 | 20.69 | 11.4 |
| n_evalb_VSS_eval_narrow | 0 | 0 | 20.68 | 11.7 |
| n_evalb_VSS_eval_wide | 0 | 0 | 20.68 | 11.8 |
| p_CLK_eval0_nor_stack_narrow | 0 | 0 | 20.68 | 11.6 |
| p_CLK_eval0_nor_stack_wide | 0 | 0 | 20.70 | 11.6 |
| p_EN_VDDC_enb_narrow | 0 | 0 | 21.83 | 12.3 |
| p_EN_VDDC_enb_wide | 0 | 0 | 20.68 | 11.9 |
| p_enb_VDDC_nor_stack_narrow | 0 | 0 | 20.71 | 12.5 |
| p_enb_VDDC_nor_stack_wide | 0 | 0 | 20.67 | 12.2 |
| p_eval0_VDDC_evalb_narrow | 0 | 0 | 20.66 | 12.0 |
| p_eval0_VDDC_evalb_wide | 0 | 0 | 20.70 | 11.7 |
| p_eval_VDDC_p_narrow | 0 | 0 | 20.67 | 11.5 |
| p_eval_VDDC_p_wide | 0 | 0 | 20.65 | 11.2 |
| p_eval_VDDC_q_narrow | 0 | 0 | 20.66 | 11.5 |
| p_eval_VDDC_q_wide | 0 | 0 | 20.68 | 11.9 |
| p_eval_VDDC_x_narrow | 0 | 0 | 20.72 | 10.7 |
| p_eval_VDDC_x_wide | 0 | 0 | 20.70 | 11.1 |
| p_eval_VDDC_y_narrow | 0 | 0 | 20.69 | 10.8 |
| p_eval_VDDC_y_wide | 0 | 0 | 20.69 | 11.1 |
| p_evalb_VDDC_eval_narrow | 0 | 0 | 20.68 | 12.4 |
| p_evalb_VDDC_eval_wide | 0 | 0 | 20.68 | 17.0 |

A device name gives its type, its gate net and its channel's two nets, so p_eval_VDDC_x is the reset switch of x. Every variant returned every code, and the smallest line overdrive before a decision stayed at 20.7 mV, the reference's, in all but one (21.8 mV with the enable inverter's PMOS weakened). The analysis minutes are ngspice's analysis times, which it measures in wall-clock time, of runs that shared the machine with other runs.

## Column at 100 MHz

CI runs the whole column at 100 MHz at tt and ss_cold (row codes_100mhz). `make review-100mhz` runs it at the other three locked corners with `signoff sim bench/crossings.toml column --corner CORNER --at fclk_mhz=100 -j 1`, here on the drawn line of commit bafb80d. Every count came out right at each of the three corners, with VALID right.

| Corner | Wrong codes | VALID errors | Smallest overdrive (mV) | LSB (mV) | Energy (pJ) | Analysis minutes |
|---|---|---|---|---|---|---|
| sf_cold | 0 | 0 | 22.30 | 47.08 | 4.573 | 12.2 |
| ff_hot | 0 | 0 | 25.48 | 55.98 | 8.494 | 8.9 |
| fs_hot | 0 | 0 | 22.12 | 46.77 | 5.277 | 9.5 |

The smallest overdrive is the least magnitude of CL minus RL 0.2 ns before a decision, over every decision of every judged conversion, and the LSB is the line's step a count fitted over the same decisions. The energy row holds only at tt, but `signoff sim` judges it at whatever corner it is given, so the run at ff_hot exits with status 1 for its 8.49 pJ at 1.95 V and 125 C against the 6 pJ of tt. Its codes are all right. The analysis minutes are ngspice's analysis times, which it measures in wall-clock time, of runs that shared the machine with up to seven others. On the line from its schematics, commit 5a18389, the same runs read 22.24, 25.54 and 22.42 mV of smallest overdrive.

### Line settling

The benches integrate with the trapezoidal rule, which leaves a ringing from one time point to the next on the floating line once its steps grow to 0.5 ns or more. In cycle 1 of a count-15 conversion at sf_cold and 100 MHz, CL minus RL read 355.2, 344.6, 354.0 and 345.1 mV on four successive time points of a run on the line from its schematics. That ringing is about 0.2 LSB from peak to peak, so the column's own waveform cannot time the line's settling to 0.05 LSB. bench/column_gear.toml runs the same deck with the gear integrator, which does not ring, and tools/line_settling.py times each step of every judged conversion on its waveform. The make target runs it at the five locked corners with `signoff sim bench/column_gear.toml column --corner CORNER --at fclk_mhz=100 -j 1`, here on the drawn line of commit bafb80d.

| Corner | Wrong codes | Smallest overdrive (mV) | LSB (mV) | First plate moves (ns) | Line settled, from the edge (ns) | Plates settled, from their first move (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 25.24 | 52.75 | 0.75 | 1.96 | 1.60 |
| ss_cold | 0 | 22.31 | 47.59 | 1.31 | 3.72 | 2.70 |
| ff_hot | 0 | 25.65 | 55.99 | 0.55 | 1.48 | 1.17 |
| sf_cold | 0 | 22.32 | 46.94 | 1.11 | 3.53 | 3.03 |
| fs_hot | 0 | 22.45 | 46.76 | 0.89 | 2.49 | 1.83 |

Each time is the worst over every step of every judged conversion. The line has settled when it stays within 0.05 LSB of its value where the overdrive is read, 4.8 ns after the edge at 100 MHz. The first plate moves when the line first leaves a band of 0.05 LSB about its level at the edge, which holds the logic's and the drivers' delay. At ss_cold the plates settle 2.70 ns after they first move and at sf_cold 3.03 ns, within the 3.5 ns that the plan budgets at 100 MHz, and the line has settled at least 1.08 ns before its overdrive is read. On the line from its schematics the plates settled in 2.55 ns at ss_cold and 2.15 ns at sf_cold. At sf_cold the slowest step is bit 2's, in a conversion of count 0, and it keeps 0.47 ns of the budget. These runs do not separate the part of the slowdown that the drawn plate wiring adds. The gear runs also returned every code.
