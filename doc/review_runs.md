# Design review runs

These runs answer items 8, 11, 12, 25 and 30 of the design review table. They are longer or more special than CI needs, so their benches sit in bench/crossings.toml and bench/comparator_variants.toml, outside signoff/, and you run them with make targets from bench/review.mk and the Makefile. Every block but the comparator is simulated from its schematic with its estimated wire loads. The comparator is simulated from the capacitance extraction of its kept layout, the one with the input pair's end dummies on VSS. The logic is the synthesised netlist that `make logic` writes, simulated with the kit's cell SPICE. The column, wake and PD pulse decks put a breakpoint every 100 ps across each decision (bench/decision_steps.inc and the PD pulse bench's own guard).

| Target | Runs | Bench |
|---|---|---|
| `make review-wake-phases` | Wake-up at ss_cold at three release phases | bench/wake.sp |
| `make review-pd-pulses` | PD pulses of 0.1, 0.3, 1 and 3 ns at ff_hot and ss_cold | bench/pd_pulse.sp |
| `make review-clock-stop` | Clock stopped for 10 us with PD low at ff_hot | bench/clock_stop.sp |
| `make review-plate-settle` | One cell's plate settling at the five locked corners | bench/plate_settle.sp |
| `make review-runs` | All of the above | |
| `make clock-variants` | The column at sf_cold with each clock-path device of the comparator 25% narrower and 25% wider | bench/column.sp |

Each review run writes its log to build/crossings/review/NAME.log, which begins with the exact command and ends with the exit status, and keeps its run folder beside it. The make targets run at most three benches at a time (`CROSSINGS_JOBS`), one ngspice thread each.

## Wake-up at both release phases

The wake bench measures the power-good delay in a short first run, then searches in six short runs for the phase at which power-good just misses the synchroniser's sampling edge, and releases PD there. That is the worst phase, because the logic then leaves reset almost two full periods after power-good. The bench's parameter `release_shift` (default 0) moves the final release away from that phase, so you can compare phases without touching the search. A release half a period later must read 10 ns less, and a release 1 ns earlier, where power-good rises just before the sampling edge, must read 19 ns less (one period less the 1 ns).

| Run | Command | Power-good after the pin's edge | wake_ns | Less than the worst phase | Expected |
|---|---|---|---|---|---|
| Worst phase | `signoff sim bench/crossings.toml wake --corner ss_cold -j 1` | 0.84 ns | 245.79 | | |
| Half a period later | same, with `--at release_shift=10n` | 10.83 ns | 235.79 | 10.00 ns | 10 ns |
| Just before the sampling edge | same, with `--at release_shift=-1n` | 19.89 ns | 226.79 | 19.00 ns | 19 ns |

Both differences match the expected part of a period to within 10 ps, so the search finds the worst phase. All three runs returned code 9 as VALID rose and meet the 300 ns wake-up limit.

## Power-down pulses

The pd_pulse bench starts, as the wake bench does, from collapsed rails with weights that give a count of 9. It releases PD at 20 ns, lets the column give two valid conversions, and then drives one PD pulse at 425 ns through the pin's 1 kohm source. The pulse width is taken at half amplitude with 100 ps edges (the 0.1 ns pulse is a triangle held 1 ps at its top). The run ends 520 ns after the pulse. alkrest/interruption.py reads CODE and VALID 1 ns before every rising clock edge and again wherever VALID reaches 90% of the supply, and counts each reading with VALID high and a CODE other than 9. It also reads each cell at the end.

| Figure | Meaning |
|---|---|
| pg_low_ns | Power-good low time after the pulse |
| valid_dropped | 1 when VALID fell after the pulse |
| recovery_ns | From the pulse's rising edge to VALID high again |
| valid_errors | Readings with VALID high and a wrong CODE after the pulse |
| weights_kept | 1 when every cell holds its weight at the end |
| right | Printed as 1 only with no wrong reading, VALID high with code 9 at the end, and every weight kept |

| Corner | Width | pg_low_ns | valid_dropped | recovery_ns | valid_errors | weights_kept | right |
|---|---|---|---|---|---|---|---|
| ff_hot | 0.1 ns | 57.155 | 1 | 295.52 | 0 | 1 | 1 |
| ff_hot | 0.3 ns | 57.153 | 1 | 295.52 | 0 | 1 | 1 |
| ff_hot | 1 ns | 57.154 | 1 | 295.52 | 0 | 1 | 1 |
| ff_hot | 3 ns | 57.154 | 1 | 295.52 | 0 | 1 | 1 |
| ss_cold | 0.1 ns | 99.559 | 1 | 336.14 | 0 | 1 | 1 |
| ss_cold | 0.3 ns | 99.560 | 1 | 336.14 | 0 | 1 | 1 |
| ss_cold | 1 ns | 99.559 | 1 | 336.14 | 0 | 1 | 1 |
| ss_cold | 3 ns | 99.560 | 1 | 336.14 | 0 | 1 | 1 |

| ss_cold, late phase | 1 ns | 99.564 | 1 | 340.94 | 0 | 1 | 1 |
| ff_hot, late phase | 1 ns | 57.154 | 1 | 297.62 | 0 | 1 | 1 |

Each row is `signoff sim bench/crossings.toml pd_pulse --corner CORNER --at pulse_width=WIDTH --schematic -j 1` (WIDTH as 0.1n, 0.3n, 1n or 3n), run by `make review-pd-pulses`. The two late-phase rows add `--at tpulse=420.2n` (ss_cold) and `--at tpulse=422.9n` (ff_hot), which move the pulse so that power-good returns just after the synchroniser's sampling edge (1.0 ns and 0.6 ns after the pin's edge).

Every pulse, down to 0.1 ns, reset the whole logic: power-good fell, VALID fell within 1 ns of the pulse and stayed low until the codes were right again, no reading showed VALID high with a wrong code, and every weight was kept. The power control holds power-good low for the same time whatever the pulse width, 57 ns at ff_hot and 100 ns at ss_cold, against the two clock periods (40 ns) that the logic needs.

The bench limits the simulator's step to 50 ps. A first pass with the 0.5 ns step of the wake bench gave a wrong result at ff_hot with the 0.1 ns pulse: rows 0, 1 and 7 lost their ones, and 12 readings showed VALID high with a wrong code. The word lines stayed below 8 mV throughout. The solver had taken one 0.5 ns step across the turn-on of the stage 1 headers, in which VDDC rose from 0.12 V to 0.79 V, and landed the cells in the other state. The same case with the 50 ps step keeps every cell within 4 mV of its rail, as the 0.3, 1 and 3 ns cases did with the coarse step. The table holds the runs with the 50 ps step.

Note that recovery takes longer than the wake-up row allows if a short pulse counts as a power-down release. At ss_cold VALID returns 336.1 ns after the pulse (335.1 ns after its falling edge with the 1 ns pulse), because the stretch of about 100 ns comes before the usual 240 ns of wake-up. In the first eight runs power-good came back 5.8 ns after a clock edge at ss_cold and 2.7 ns at ff_hot, not in the worst phase. The late-phase runs put it just after the sampling edge, and VALID then returns 340.9 ns after the pulse at ss_cold (339.9 ns after its falling edge) and 297.6 ns at ff_hot (296.6 ns). The stretch spreads from 54 to 113 ns over the power_control bench's crossings (see the Crossings document, power_control results), so no setting of the present RC timer gives at least 40 ns everywhere and at most about 60 ns at ss_cold. This case stays open and is recorded as a miss against the 300 ns wake-up limit for a short pulse. The wake_up row itself, which starts from collapsed rails after a long power-down, is met.

## Clock stop with PD low

The clock_stop bench wakes the column as pd_pulse does and finds, in a short first run, the last precharge release before 400 ns. It then stops the clock low a quarter period after that release and holds it there for 10 us, a whole number of periods, so the clock runs on in phase. At that point CL and RL float at VREF with all four decisions of the conversion still to come, which is the longest the line waits on its own charge. alkrest/interruption.py measures the line's drift over the pause and checks every reading after the clock runs again.

| Figure | ff_hot | Meaning |
|---|---|---|
| pause_us | 10.02 | Time between the last edge before the pause and the first after it |
| cl_drift_mv | 2.408 | Change of CL over the pause |
| difference_drift_mv | 0.087 | Change of CL minus RL over the pause, which the comparator sees |
| valid_errors | 0 | Readings with VALID high and a wrong CODE after the restart |
| valid_after | 20 | Readings with VALID high and code 9 after the restart (four conversions) |
| right | 1 | |

The run was `signoff sim bench/crossings.toml clock_stop --corner ff_hot --schematic -j 1`. The bench steps at most 1 ns, so that the 10 us pause stays quick to simulate. A cell that a coarse step flipped during the wake-up would show as a wrong code after the restart, and none did. The replica line takes most of the leakage as common mode. The difference of 0.087 mV is 0.0017 LSB, taking the 51 mV step that one unit gives the line in the plate_settle deck at ff_hot. A straight-line extrapolation, which is an estimate and not a run, puts half an LSB of difference after about 3 ms.

## Plate settling

The plate_settle deck holds one bitcell storing 1, driven by its own activation driver, with its unit on a line of the column's capacitance. The rest of the line is one MIM with the modelled area of 35 units, so the line holds 36 units as in the precharge and comparator benches. VDDL comes from the bench's supply through 1 ohm, so the deck times the cell alone, and the power_control bench covers VDDL's recovery from a step of 23 plates. The activation rises at 5 ns and falls at 25 ns. The step that the unit gives the line is one LSB, and the deck times each edge from ACTB's mid-level crossing to the last entry of CL into a band of 0.05 LSB about its final value. The budget is 7 ns at 50 MHz and 3.5 ns at 100 MHz, at ss_cold.

| Corner | Command | step_mv | rise_ns | fall_ns | plate_settle_ns | Within 3.5 ns |
|---|---|---|---|---|---|---|
| tt | `signoff sim bench/crossings.toml plate_settle --corner tt -j 1` | 49.98 | 0.639 | 0.232 | 0.639 | yes |
| ss_cold | same, `--corner ss_cold` | 47.02 | 1.211 | 0.366 | 1.211 | yes |
| ff_hot | same, `--corner ff_hot` | 51.03 | 0.415 | 0.175 | 0.415 | yes |
| sf_cold | same, `--corner sf_cold` | 44.43 | 1.076 | 0.219 | 1.076 | yes |
| fs_hot | same, `--corner fs_hot` | 44.42 | 0.640 | 0.364 | 0.640 | yes |

At ss_cold one cell settles in 1.21 ns, within both budgets. The driver adds 0.07 to 0.10 ns before ACTB crosses mid-level.
