# Design notes

Each note records a design failure met while building the column, with its cause and its fix.

## Column bench final writes collided with the count-15 conversion

The first schedule wrote rows 3 and 9 right after the count-15 vector's hold period. Depending on the release phase, the conversion that captured count 15 could still be in its cycles 1 to 4 when the first of those writes landed, so it returned VALID low and count 15 was never judged. The measurement tests found it on a synthetic run. The writes now start three cycles later, after the last cycle in which that conversion can still be deciding.

## First conversion after release came out valid

The flag that marks the first finished conversion had a constant 1 as its data. Synthesis folded it into a latch whose data and enable both followed the release signal, so it captured 1 at release and the first conversion came out valid in the gate-level bench. The flag now loads the cycle 0 decode, which is high whenever its gate is open, so the latch keeps its reset pin.

## Logic net shorted to ground in the SPICE netlist

The netlist writer turned the Yosys net name `_0_` into `0`, which is SPICE ground, and the logic drew 63 uA of static current. Net names that do not start with a letter now get a prefix.

## Clock spread into decode gates

ABC merged the clock into the word-line decode gates despite keep attributes, which added clock load and energy. Every cell that sees the clock is now instantiated by hand in the RTL.

## Input hold with zero input delay

The activation latches and the write flops close a clock-gate delay after the sampling edge, while a CPU's flops change the inputs right after that edge. A timing run with propagated clocks and zero input delay missed hold by 0.10 ns (fast), 0.15 ns (typical) and 0.28 ns (slow). Each of the 21 data inputs now passes through a kit delay cell before it reaches a latch or a flop. The activations pass through dlygate4sd1 cells behind a capture gate split in three, and the write port keeps dlygate4sd3 cells. A single capture gate behind dlygate4sd1 cells left only 0.015 ns of hold slack, because its net carried fifteen latches, and the split gate brings the worst input hold slack to 0.099 ns in an OpenSTA run at five Liberty corners with a 5% derate. That run was a script of its own. The flow bench's hold row now times the same paths, and read 0.065 ns in the clean-clone CI run of f7683f2.

## Rail shares larger than the supply's energy

The first VDDC and VDDL shares, integrated from the headers' drain currents, added up to more than the energy drawn at the VDD pin. The kit's device current reads as a magnitude, so when VDD drooped through the bench's 1 ohm supply and the VDDL decoupling capacitor drove current back through its headers, that reverse current was counted as forward. A one-header bench with a drooping supply showed the same error. The column bench now signs each header sum with the voltage across the headers, which matched the load's charge to five digits in that bench.

## Comparator hysteresis from the RS latch load

In the first comparator the RS latch's driver and keeper gates sat directly on the StrongArm's latch nodes. Their load depended on the last decision, which gave 2.75 mV of hysteresis each way between rising and falling input ramps without mismatch. The latch nodes now drive small inverters only, which return low at every reset, and those inverters drive the RS latch. The rising and falling ramps then agree within the offset bench's 0.25 mV step, and the delay at ss_cold grew by about 0.06 ns.

## Offset bench range

A ramp of 30 mV each way left some samples of a badly matched comparator outside the range, and a sample that never flips prints no figure, which the sign-off counts as a failed run rather than a large offset. The ramp now spans 40 mV each way in 0.5 mV steps, which gave the same figures on the design.

## Power-down pulse timer spread

The first PD pulse timer charged a MIM through a long-channel hvt PMOS. Its current spread 3.6 to 1 over the corners and supply, and it held power-good low for only 38.5 ns at the fast process, 1.95 V and -40 C, short of two clock periods. A low-threshold device was no better. The timer is now a poly resistor and MIM time constant, which spreads about 1.6 to 1, first sized for at least 54 ns at that crossing and later cut to a few nanoseconds (see Restart after a short PD pulse is slow).

## Rail detector trip point

A plain inverter sensing VDDC cannot trip at 80% of VDD at 1.6 V and -40 C, because the sense PMOS threshold there is 0.55 to 0.8 V. The detector uses a low-threshold sense PMOS against a long NMOS and trips at 57 to 77% of VDD over the corners. Stage 2 turns on with a ramped gate, which limits the inrush that the earlier trip would otherwise allow.

## Power-good delay at ss_cold

With 20 um of stage 1 header on VDDC, the power-good delay in the power control bench was 30 ns at ss_cold, most of the 40 ns budget. Stage 1 was widened to 30 um, which brought it to 20 ns with the VDD droop still 19 mV or less.

## Wake bench released at the wrong phase

The first wake bench released PD so that power-good rose 0.5 ns after the clock edge at the CLK pin. At ss_cold and sf_cold the synchroniser samples later than that, behind its clock gate, so power-good still made the first sampling edge and the bench read a wake time 20 ns short of the worst case. The bench now searches in six short runs for the phase at which power-good just misses the sampling edge, and makes its full run there.

## Column run time on a loaded machine

The column run at ss_cold took 7.8 CPU minutes in one clean-clone run of `.ci/run` and 14.4 in a later one of the same commit, where eight runs shared the machine, against a budget of 12. In a 60-cycle profile of that run, three quarters of the analysis time went into evaluating transistor models, at about five Newton iterations a time point, and three quarters of the column's 1700 transistors are the logic's. Tolerance and iteration-limit options changed the iteration count by less than 5%. A clock drawn as a smooth function of time, with no breakpoints, halved the time points but let the step straddle clock edges, and the run returned 15 wrong codes. The bench keeps the pulse clock, takes a print step of 2 ns and turns on device bypass. In `signoff sim signoff/alkrest.toml column --corner ss_cold` the run then took 6.9 CPU minutes instead of 9.4, with the same codes, the energy within 0.1% and the smallest decision overdrive within 0.2 mV.

## Energy on random row sets

The column bench first changed one activation a conversion and read 5.53 pJ at tt. With the sweep of counts taken from random row sets in a shuffled order, about nine activations change between conversions, and `signoff sim signoff/alkrest.toml column --corner tt` read 6.03 pJ (largest single conversion 6.40 pJ), over the 6 pJ limit. VREF's share was 0.0001 pJ. The logic was the cause. Its power report at 50 MHz read 4.27 pJ on the RTL bench's old activity and 4.50 pJ once that bench also swept shuffled random row sets. The attempts to win it back are listed below, each with its `make logic-power` figure in pJ a conversion, and every one passed the RTL and gate-level benches (5687 checks each).

| Attempt | Change | Logic | Free clock |
|---|---|---|---|
| 0 | Logic of the first cut, bench with shuffled random row sets | 4.50 | 1.91 |
| 1 | Sequencer as gated master and slave latches, nor2 low-half gates with active-low enables, and2b high-half gates, write port rebuilt, precharge gate replaced by a late release flag | 4.03 | 0.51 |
| 2 | Sequencer back to three flops, code gate opened by a latch that moves only in cycles 4 and 0 | 3.59 | 1.21 |
| 3 | Capture gate split in three, dlygate4sd1 cells on the activations | 3.56 | 1.23 |
| 4 | Release flags stop opening once settled, and the last inserted buffer is gone | 3.51 | 1.24 |
| 5 | write_seen on a low-half gate of its own, and a hand-placed clkinv_1 on the half plate and activation gates | 3.57 | 1.25 |

With the logic of attempt 5, `signoff sim signoff/alkrest.toml column --corner tt` read 5.40 pJ with the comparator's schematic and its estimated wire loads. A logic-only transistor deck with the same random activations showed that the logic itself saved only 0.29 pJ on transistors, against 0.93 pJ in the power report, because Liberty charges a closed latch about 15 fJ for each data edge. The rest of the column's saving came through VDDL.

## Power report charged the free clock to closed clock gates

With the clock created on the clk port, OpenSTA carried the clock through each hand-placed high-half gate and gave the outputs of closed gates, and every cell behind them, the free clock's activity. A closed gate then looked as if it switched every cycle. The power script now creates a virtual clock, so every net takes its activity from the bench, and it stops with an error unless CLK's annotated activity is 50 MHz.

## Gated latch sequencer cost more than three flops

A master and slave latch for each Johnson bit, opened only at that bit's two steps, was expected to cost about 210 fJ a bit against 300 fJ for a flop. Liberty charges a dlrtp about 15 fJ for each data edge while closed and more for its transparent arcs, so the sequencer came to about 1250 fJ with its gates. The three flops came back.

## Sequencer latches raced their gates in the RTL bench

With blocking assignments, Icarus could move a latch that stands in for a flop stage before the low-half gate of the same edge had closed, so write_seen loaded the next state's value and VALID stayed low in 434 checks. Those latches now assign with nonblocking assignments, as flops do.

## Comparator layout opens and li rules

The first drawing placed a metal pad at each contact of a track without joining the pads, so LVS found 129 nets against 26. Each track is now drawn from its first to its last contact. The next drawing matched but failed the kit's li.5 and li.6 rules at the gate contacts and ct.2 at the tap ring corners. The gate contacts moved 0.05 um further from the diffusion with longer li stubs, and the ring contacts start 0.7 um from each corner.

## Comparator layout slow and unbalanced

A drawing with the x-side, axis and y-side devices in one strip row gave 1.83 ns of delay at ss_cold and 4.4% between x and y, because xb, yb, OUTP and OUTN crossed that row twice and the x wire ran beside the enable wire. The axis devices moved to a row of their own below the core, and x and y rise on straight mirrored wires. A second pair row that repeated the first row's tracks left p and q 4.3% apart, so the second row now swaps them. Adjacent x and y tracks coupled 3.1 fF, so p, q and VDDC tracks now sit between them.

## Narrow latch fingers raised the offset

The first clean comparator layout drew each latch device as four 0.5 um fingers and read an offset sigma of 4.42 mV on its extraction, against 2.30 mV on the schematic. The kit's mismatch at 0.5 um width is larger than the device area implies. A schematic with the latch split the same way read 4.04 mV (`signoff sim signoff/alkrest.toml comparator_offset --corner tt --schematic` on a copy of the tree). The latch devices are now drawn as two 1 um fingers each, and `signoff sim signoff/alkrest.toml comparator_offset --corner tt` on the extraction of the present layout reads 2.28 mV.

## Systematic offset from the latch track order

The order of the latch tracks sets how much eval and p couple into x against y. One order that matched p and q to 0.15% gave a mean offset of +6.07 mV. The offset deck was run once with mismatch off on each trial extraction, and of eleven orders, which gave -6.25 to +6.25 mV, the one kept gave +0.75 mV, and 0.55 mV once the clock buffers and tail were made smaller.

## Comparator energy on the extraction

The first clean layout was 12.3 um wide and 55.8 um tall and carried 128 fF of wiring, most of it on nets that switch every evaluation (x and y 13.6 fF each, p and q 8.9 fF, eval 9.0 fF). A copy of the delay bench at tt, with the supply charge integrated over two evaluations, gave 681 fJ an evaluation against 417 fJ on the schematic, and `signoff sim signoff/alkrest.toml column --corner tt` then read 6.40 pJ a conversion, over the 6 pJ limit. The supply charge split by the PMOS devices that recharge each net showed no crowbar current at the evaluation edge (0.25 fC), so the energy is the recharge of p, q, x, y and the clock nets. The attempts are listed below, each with its energy an evaluation from that deck and the column's energy at tt.

| Attempt | Change | Evaluation | Column |
|---|---|---|---|
| 1 | Layout redrawn with the x-side and y-side devices beside the latch rows, 17.3 um by 37.7 um, 103 fF of wiring (x and y 7.5 fF, p and q 7.3 fF) | 664 fJ | not run |
| 2 | Final clock buffer from 6 um and 2 um to 3 um and 1 um, first buffer halved, tail from 6 um to 4 um | 611 fJ | 6.17 pJ |
| 3 | p and q reset switches removed, so the NMOS latch pair restores p and q from x and y | 547 fJ | 5.90 pJ |

The delay at ss_cold was 1.44 ns after attempt 1, 1.53 ns after attempt 2 and 1.47 ns after attempt 3, against the 2 ns limit. Attempt 3 failed and was taken back, as the next note says, so the comparator stands at attempt 2 and the column at 6.17 pJ, over the 6 pJ limit. The energy row stands in signoff/pending with that figure. Li and poly straps inside the latch and output devices in place of metal tracks, and reset switches beside the pair, were not tried.

## Comparator energy, fourth attempt

The logic's half_low inverter became a clkinv_2 to meet the plates' setup (see "Plate outputs late in the simulated netlist"), and on that tree the comparator of attempt 2 read 6.2103 pJ a conversion (`signoff sim signoff/alkrest.toml column --corner tt`). A fourth attempt then cut the comparator's evaluation energy, measured on a copy of the delay bench at tt with the supply charge integrated over two whole periods, with the delay from the same deck at ss_cold.

| Step | Change | Evaluation | Delay at ss_cold | x/y | p/q | Column at tt |
|---|---|---|---|---|---|---|
| 4a | Reset switches at 0.42 um | 597.7 fJ | 1.505 ns | 0.73% | 1.10% | not run |
| 4b | 4a, tail 2 um, final buffer PMOS 2 um | 574.6 fJ | 1.634 ns | 0.73% | 1.10% | 6.0641 pJ |
| 4e | 4b, first buffer 0.84 and 0.42 um, final buffer NMOS 0.5 um | 567.8 fJ | 1.637 ns | not read | not read | not run |
| 4f | 4e, output drivers drawn on the side of the latch outputs that switch them | 561.9 fJ | 1.596 ns | 2.21% | 1.19% | not run |
| 4g | 4f, xb and yb on one gate track (kept) | 560.4 fJ | 1.591 ns | 1.02% | 1.16% | 6.0015 pJ |
| 4h | 4g, final buffer PMOS 1.5 um | 557.6 fJ | 1.623 ns | 1.02% | 1.16% | 5.9885 pJ |
| 4i | 4h, clock NOR PMOS 1.26 um | 555.4 fJ | 1.664 ns | 1.02% | 1.16% | 5.9806 pJ |

Step 4g is kept and misses the 6 pJ limit by 0.0015 pJ. Step 4h returned eleven codes one below their count at sf_cold, at 50 and 100 MHz, the pattern of the earlier failure without p and q reset switches, while steps 4g and 4i and attempt 2 returned every code there. The three differ only in the timing and slope of the comparator's clock edge, so the column at sf_cold sits near an edge that was not found, and a change to the clock path must be run at sf_cold before it is kept. Step 4i read an offset sigma of 3.21 mV over the 30 samples, past the 3 mV stretch row, and was taken back (next note). Tying the pair's end dummies to VSS saved 6 fJ an evaluation on an edited extraction, but needs the dummies in the schematic. Output drivers at 0.84 and 0.42 um saved 1.5 fJ for 0.05 ns.

The logic was tried again on a logic-only transistor deck at tt (ten conversions with random activations, not a project bench), whose VDDC energy a conversion was 2.502 pJ for the logic with the clkinv_2. A sequencer of dfxtp flops with a synchronous reset read 2.539 pJ. Removing the activation delay cells read 2.387 pJ, which shows their share but breaks hold. Activation latches that close at the falling edge of cycle 0, which need no delay cells, read 2.508 pJ through and2b gates and 2.485 pJ as dlxbn latches behind nand2 gates, too little to change the capture timing. With a clkinv_1 in place of the clkinv_2, the column read 5.954 pJ with step 4g, and with a nor2_2 decoding half_low from two state bits 6.0158 pJ. The clkinv_1 misses the plates' setup, so the clkinv_2 stays, and the energy row stands in signoff/pending at 6.0015 pJ.

## Offset samples follow the extraction's device order

Each mismatch sample is drawn in the order of the devices in the extracted netlist, which Magic sets from the geometry. A change of the clock NOR's width moved that order, and its 30 samples read a sigma of 3.22 mV against 2.74 mV for the same comparator drawn with the old NOR, with samples that bear no relation to each other. The 30-sample sigma of one design therefore moves by about 0.4 mV from one drawing to the next, as the spread of a sigma from 30 samples (about 13%) predicts. A run of a few hundred samples was not made.

## p and q without reset switches failed at sf_cold

With the p and q reset switches removed, the offset deck at tt read 2.25 mV of sigma, and its rising and falling ramps with mismatch off tripped within 0.001 mV, so the comparator looked free of memory. The clean-clone CI run then returned ten codes one below their count at sf_cold, and the wake bench there found no right code. At slow NMOS, 1.6 V and -40 C the NMOS latch pair, whose gates sit at only 1.6 V, leaves p and q far below VDDC by the end of the reset half period, and the side that last fell starts lower. The switches are back, with the track orders that balanced them. A memory check at tt alone does not cover a change that weakens a reset path, so such a change must be run at the slow corners before it is kept.

## Offset bench range under a planted fault

With the input pair at minimum length, 2 of the 30 samples did not flip inside the offset bench's 40 mV ramp and printed no figure. The ramp now runs to 80 mV each way with 2 mV steps beyond 20 mV and 0.5 mV steps inside, in fewer periods than before.

## Noise deck under KLU

KLU breaks .noise, and the configuration turns KLU on for every bench. The noise deck switches to the sparse solver with `option sparse` after its transient and before its noise run. It holds x and y at the supply through resistors that are open during the transient and set to 1 ohm by `alter`, because a deck cannot add an element after it has been parsed.

## Cells flipped by a coarse step in the PD pulse bench

The first PD pulse runs used the wake bench's 0.5 ns largest step. At ff_hot with a 0.1 ns pulse, rows 0, 1 and 7 lost their ones and 12 readings showed VALID high with a wrong code, while the word lines stayed below 8 mV. The solver had taken one step across the turn-on of the stage 1 headers, in which VDDC rose from 0.12 V to 0.79 V, and landed the cells in the other state. With a 50 ps step the same case keeps every cell within 4 mV of its rail, so the PD pulse bench now steps at most 50 ps. The wake bench, which keeps its weights through the same turn-on, now has the PD pulse bench's guard, a breakpoint every 50 ps from the release to 5 ns after power-good, and alkrest/wake.py fails a run whose step there passes 50 ps. At tt its largest step there is 26.5 ps and the wake-up is 243.74 ns, as before (`signoff sim signoff/alkrest.toml wake --corner tt`). The column bench crosses the turn-on with steps of up to 2 ns, but it writes every weight after the first valid code and judges no conversion that reads a power-up weight, so a cell flipped there changes none of its figures.

## Restart after a short PD pulse is slow

After a PD pulse of 0.1 to 3 ns, power-good stayed low for the whole stretch of its RC timer (57 ns at ff_hot, 100 ns at ss_cold), and the usual 240 ns of wake-up followed. VALID then returned 340.9 ns after the pulse at ss_cold in the worst phase, over the 300 ns wake-up limit, because a short pulse is a release too. The stretch spread from 54 to 113 ns over the crossings, so no setting of that timer gave at least 40 ns everywhere and at most 60 ns at ss_cold.

The architecture's section on power-down and wake-up now asks for power-good low at least 2 ns, about five times the 0.42 ns minimum reset pulse of the kit's flops at ss_cold, and at most 55 ns. Every register resets asynchronously, so a few nanoseconds reset the logic as a whole. The timer keeps its 240 kohm poly resistor, and its MIM went from 15 um by 15 um (0.46 pF) to 5 um by 5 um (53 fF). The power control bench now gives pulses of 0.1, 0.3, 1 and 3 ns in one run and prints the shortest and longest power-good low time. The table gives each timer capacitor's range over ss_cold, ff_hot and fast_cold_high_supply, from `signoff sim bench/crossings.toml power_control --corner CORNER` (with `--at vdd=1.95 --at temp=-40` on ff_hot for the crossing).

| MIM | ss_cold | ff_hot | fast_cold_high_supply |
|---|---|---|---|
| 15 um by 15 um, before | 113.0 ns | 61.2 ns | not run |
| 6 um by 6 um | 23.8 ns | 12.1 ns | 10.4 ns |
| 5 um by 5 um, kept | 18.5 ns | 9.4 ns | 8.1 ns |

With 5 um by 5 um, power-good stays low for 8.1 ns (fast_cold_high_supply) to 18.5 ns (ss_cold) at every locked corner and crossing, whatever the pulse's width. That is four times the 2 ns floor and three times under the 55 ns ceiling. The other figures of the bench did not move, with the power-good delay after a long power-down at 20.0 ns at ss_cold. `signoff sim signoff/alkrest.toml powerdown --corner ff_hot` reads 0.0376 uA.

The next table gives each corner and crossing with the kept timer, from `signoff sim bench/crossings.toml power_control --corner CORNER`, where a crossing that moves a locked corner's supply or temperature adds the `--at` settings of bench/review.mk.

| Corner or crossing | Power-good low |
|---|---|
| tt | 11.7 ns |
| ss_cold, which is also slow_cold | 18.5 ns |
| ff_hot | 9.4 ns |
| sf_cold | 11.7 ns |
| fs_hot | 16.8 ns |
| ss_passives_low | 12.4 ns |
| ff_passives_high | 14.8 ns |
| fast_hot_low_supply | 10.4 ns |
| fast_cold_high_supply | 8.1 ns |

The PD pulse bench is now a bench of the sign-off configuration, with rows for the restart, the weights and the codes at ss_cold and ff_hot. After a 0.1 ns pulse in the worst phase, `signoff sim signoff/alkrest.toml pd_pulse --corner ss_cold` reads a restart of 259.8 ns (power-good low 18.5 ns) and `--corner ff_hot` reads 249.3 ns (9.4 ns), with every weight kept and no wrong code with VALID high. At the ss_passives_low crossing, `make build/crossings/ss_passives_low/pd_pulse.log` reads 253.9 ns (12.5 ns), and at fast_cold_high_supply, where power-good is low shortest, `make build/crossings/fast_cold_high_supply/pd_pulse.log` reads 248.0 ns (8.1 ns). With a 3 ns pulse, `make build/crossings/review/pd_pulse_ss_cold_3n.log` reads 259.9 ns and `make build/crossings/review/pd_pulse_ff_hot_3n.log` reads 249.5 ns, both with the comparator's schematic. signoff/pending no longer needs its entry.

## PD pulse bench run time

The PD pulse bench first ran the column from a release at 20 ns to 520 ns after a pulse at 425 ns, with a largest step of 50 ps throughout. As a row at two corners in CI it had to find its worst phase itself and stay near 6 CPU minutes a corner. It now times power-good's return in one short run, narrows the phase at which power-good just misses the synchroniser's sampling edge in six short runs as the wake bench does, and then makes one run that pulses after the first valid code and ends 300 ns after the pulse. The attempts below differ only in how the final run limits its step where the headers turn on. They were run at ff_hot on a shared machine with `signoff sim signoff/alkrest.toml pd_pulse --corner ff_hot`, and the times are ngspice's analysis times.

| Step limit of the final run | Search | Final run | Whole bench | Result |
|---|---|---|---|---|
| 50 ps limit on the whole final run | 166 s | 303 s | 7.8 minutes | Over the time budget |
| PWL corners 100 ps apart in two windows | 153 s | 113 s | 4.4 minutes | Steps up to 53.2 ps, rejected by the script |
| PWL corners 50 ps apart in two windows, kept | 141 s | 107 s | 4.1 minutes | Steps up to 26.4 ps |

ngspice has no step limit for part of a run. A PWL corner is a breakpoint, which no step may pass, so a guard source with a corner every 50 ps holds the step there. The windows run from the release to 5 ns after power-good first rises and from the pulse to 5 ns after power-good returns, and alkrest/interruption.py fails the run if any step between the release and power-good, or between the pulse and power-good's return, exceeds 50 ps. A first version of the search lost its computed pulse time at each new run, because every run starts a new plot, so every value that a later run needs is now held in a variable.

## PD pulse landed before the sampling edge

The first PD pulse bench aimed power-good at the earliest phase that its search had found late, as the wake bench does. At the ss_passives_low crossing (`make build/crossings/ss_passives_low/pd_pulse.log`) the search put the boundary between 0.47 and 0.63 ns after the clock edge, but in the final run power-good returned 0.46 ns after it, the logic left reset one edge early, and the measurement script gave no restart time. The search runs step up to 0.5 ns, while the final run steps at most 50 ps from the pulse to power-good's return, and that moved the return by 0.15 to 0.2 ns at three corners, in either direction. The final run now aims power-good 0.5 ns past the boundary, and the script still checks the phase. Power-good then returned 1.0 to 1.15 ns after the edge, and the restart reads up to 0.7 ns shorter than at the boundary itself, the 0.5 ns aim and the search's resolution of 0.16 ns. The kept bench took 4.6 CPU minutes at ff_hot, 5.5 at ss_cold, 4.9 at ss_passives_low and 7.5 at fast_cold_high_supply on the shared machine. The last is a crossing outside CI, whose search runs took 37 to 43 s each.

## Drawn-unit model reads 11.5% high, not 18%

The plan expected a model that divides by the 30.5 drawn units to read 18% high, from a Ct of 36 units. The model bench measures Ct at 34.1 units at tt, because the comparator held in reset, the precharge switch and its dummy add only about 20 fF to the 30.5 units and the 30 fF wire. The drawn-unit model therefore reads 11.5% high and still fails the 3% row. The pytest case that runs such a model in Icarus first compared against Ct/(30.5 Cu) - 1 (11.68%), but the model at the measured Ct sits 0.17% below the transistor step, so the case now compares the drawn-unit step with the typed transistor step and reads 11.49%.

## Model bench copies and Icarus output

The model bench's copies of the offset and delay decks did not print `rusage time`, so the script's check for a finished analysis failed on them. Both copies now print it. vvp also printed a "$finish called at" line that the bench's strict reader rejected. The Icarus bench ends with `$finish(0)`, and its error lines start with "error", which the reader turns into a failure.

## Power-good in the model lost a second PD pulse

The logic bench found two faults in the model's power-good. A PD pulse within the power-good delay was lost, because the delay waited from the first release and then checked only that PD was low, so power-good rose 20 ns after the last release instead of 40 ns. With PD held low from time zero, power-good never rose, because the step of PD from x could come before the block that waits for it. Each release now schedules a check stamped with its own time, and only the latest release's check raises power-good. An initial block starts the delay for a PD held low from time zero.

## Unknown rows in the logic bench

The model's cells start unknown, and a row whose write PD cuts short becomes unknown, as the specification leaves it undefined. The first random traffic in the logic bench activated such rows, the model's comparator returned x, and three checks failed with an unknown code as VALID rose. The logic cannot know such a row, so the bench now activates only rows it has written and rewrites a cut row once writes are accepted again. The reset test met the same unknown rows and does the same.

## Plate outputs late in the simulated netlist

The first flow run met setup on the routed netlist but missed it by 0.11 ns at ss_n40C_1v60 on the simulated Yosys netlist. The path ran from a sequencer flop through the or3_1 that decodes the conversion, and the hand-placed clkinv_1 that drives half_low and the 15 activation output gates, to act_on, against the plates' 7 ns settling budget before the falling edge. The flow had met it only by adding a buffer behind that inverter, which no bench simulates. The inverter is now a clkinv_2, which gives 0.13 ns more on that path.

## Stock flow and the hand-placed clock cells

With every hand-placed clock cell dont_touch, the tree builder stopped with ODB-0370 when it tried to move write_clear's clock pin onto a buffer, and with the cells free it built trees on every gated clock and detailed placement failed. The tree builder now gets CLK as its only root and skips it, so the hand-placed cells are the clock tree and the routed clock network is the simulated one plus wire. The resizer then stopped with RSZ-3009 when it tried to put a hold buffer between an input port and its dont_touch delay cell, so the nets from the ports into the delay cells are dont_touch too. global_connect skips dont_touch cells (ODB-0383), which left the 37 hand-placed cells without supply pins. They are freed in the power grid step and kept again after it, and the step stops the flow if any supply pin is still open.

## False hold misses through transparent latches

With the plate outputs held 1.53 ns after the falling edge, the timer reported hold misses of about 1 ns from the decision latches to sar, from the capture latches to act_on, from released_late and the code gate's enable to PRE, and removal misses at write_active and write_bit. Each path is ruled out by the logic (the trial term, the half_low mask, a flag that falls only by reset, a clock gate held shut by CLK, gates that are never open together), and each has a hold-only false path with its reason in flow/alkrest_ctrl.sdc.

## Model offset read to the middle of a 1 mV step

The model bench's offset deck moved each input by 0.5 mV a period, so the difference between them moved by 1 mV a period, and the model's offset was the middle of the 1 mV step in which the comparator flipped. Every corner read -0.50 mV, and the documents called the step 0.5 mV. The deck now searches again by 0.1 mV across that step, with half a step to spare each side, and prints the trip point only if its last low and first high decisions lie 0.1 mV apart. `signoff sim signoff/alkrest.toml model --corner tt --out build/work/model_tt` reads -0.347 mV at tt, and `signoff sim signoff/alkrest.toml model --corner ss_cold,ff_hot,sf_cold,fs_hot -j 2 --out build/work/model_corners` reads -0.147 mV at ss_cold, -0.747 mV at ff_hot, -0.647 mV at sf_cold and -0.047 mV at fs_hot. The fine search adds about 4 to 7 s of analysis to the 8 to 12 s of the first one.

## Model delay beyond half a period

With the model's delay set to 15 ns, each decision reaches cmp 5 ns after the rising edge that closed its decision latch, so every latch holds the decision before it. The model bench at tt then returned the codes 0 0 8 1 8 3 8 3 12 7 12 7 14 7 15 7 for the counts 0 to 15, and printed model_code_errors = 15. The row model_codes failed with 15 codes against its limit of 0, while model_lsb passed at 0.1446%, because the line's level at the first decision does not depend on the delay. The run was `signoff sim signoff/alkrest.toml model --corner tt --out build/work/model_delay15`, with alkrest/model.py changed for that run to set DELAY_NS to 15 ns in place of the measured delay. The change was not kept. tests/test_model.py runs the same model in Icarus and expects 15 wrong codes.

## Missing reset of released_late passed the logic benches

With the PD reset of released_late removed, both logic benches passed, because neither looked at PRE after a release. Icarus starts released_late unknown and takes late_clock's step from 1 to x as a falling edge, so the first release after power-up works. After any later PD, released_late stays high, PRE stays low from the PD through the high half of the first cycle 0 after release, and the line is not joined to VREF before the first conversion, whose code VALID does not mark anyway. The logic bench now checks PRE after every release, just after the releasing edge, through the high half and just after the falling edge, and it gives 18 short PD pulses of 0.2, 1 and 3 ns that start at six phases of the clock, three in each half. A copy of rtl/alkrest_ctrl.sv without that reset, run with `make -s logic-bench LOGIC_RTL=build/work/faults/no_late_reset.sv LOGIC_BENCH=build/work/faults/bench_no_late_reset`, returned failures = 624, two at each of the 39 releases after the first in each of the eight brackets. The reset test still returned unknown_outputs = 0. The product keeps the reset.

## Offset bracket of 25 mV breaks a correct logic bench

The logic bench runs the model at offset brackets of plus and minus 14 mV. A copy of the bench with the brackets at 25 mV, five sigmas at the 5 mV limit, returned failures = 36906, all of them at the 618 fF Ct brackets, where half an LSB is 20.4 mV with CU at 14 fF and VDD at 1.8 V. A copy with the long delay bracket at 15 ns returned failures = 30820. Each copy was compiled with `iverilog -g2012 -o build/work/brk/tb.vvp build/work/brk/tb.sv model/alkrest_column.sv rtl/alkrest_ctrl.sv` and run with `vvp -n build/work/brk/tb.vvp`. The brackets stay at 14 mV, 2 ns and 0.4 ns.

## Decisions at sf_cold and the solver's time step

A final clock buffer PMOS 25% narrower (1.5 um) returned eleven codes one below their count at sf_cold, and so did the comparator without its p and q reset switches. Every wrong code came from a decision in cycle 3 or 4 that should have kept its bit with 21 to 23 mV of line overdrive. The comparator_memory bench (bench/comparator_memory.sp) puts the line's cells, DAC, precharge and replica on the comparator's inputs, gives it the column's clock edge and load, and bisects the trip point after a high and after a low decision. With the narrow buffer it read a trip point of +4.5 mV at sf_cold after either decision, and with the kept buffer +4.6 mV, so neither the memory nor the clock edge explains a 21 mV error. `signoff sim signoff/alkrest.toml comparator_memory --corner sf_cold --at edge=300p` read the same trip points with a clock source three times slower.

A copy of the column deck that saved the comparator's nodes showed the cause. Across each evaluation the solver took steps of 0.1 to 0.2 ns, about as long as the whole regeneration, and with the narrow buffer x fell after y at +23 mV. The same deck with a largest step of 50 ps decided that conversion right, and device bypass made no difference. The memory bench showed the same error directly. Its trip point at sf_cold moved with its largest step as follows.

| Largest step | Kept buffer | Narrow buffer |
|---|---|---|
| 10 ps | +5.16 mV | not run |
| 25 ps | +5.09 mV | not run |
| 50 ps | +4.64 mV | +4.48 mV |
| 150 ps | +0.01 mV | +3.89 mV |
| 250 ps | -0.30 mV | -7.03 mV |

The codes at sf_cold therefore depended on where the solver happened to place its steps, and the earlier findings that a clock-path change turned decisions there were findings about the bench. The column and wake decks now include bench/decision_steps.inc, which puts a breakpoint every 100 ps from 0.2 ns to 1.5 ns after each falling edge, so the step stays under about 50 ps while the comparator regenerates. On the first 72 cycles of the column at sf_cold with the narrow buffer this added 60% more time points, and the conversion that had failed came out right. The whole column at sf_cold with the narrow buffer and the new steps (`signoff sim signoff/alkrest.toml column --corner sf_cold` on a copy of the tree) then returned every code at 50 and at 100 MHz, with 21.2 and 21.5 mV of smallest overdrive, in 12.6 CPU minutes against 13.3 for the same run without the breakpoints on an equally loaded machine. The memory bench itself steps at most 25 ps, which lies within 0.1 mV of a 10 ps run.

## Comparator energy against its offset

The delay bench now prints `energy_fj`, the VDDC supply energy an evaluation. Its inputs follow the sign pattern + + - -, and the bench integrates the supply charge over the four whole clock periods of evaluations 3 to 6, two of which flip the outputs and two of which repeat them. The figure includes the eight latches that load the outputs. `delay_ns` stays the worse delay of the two flipping decisions, and the bench prints nothing unless every measure found its event. The comparator as it stood read 480.4 fJ at tt against the 350 fJ budget.

Magic gave p and q 6.1 um2 of diffusion each, where the script draws about 3.5 um2. Each end dummy of the input pair had its gate and both diffusions on p (or q), so Magic recorded it with one diffusion terminal, and ext2spice gave the missing terminal the whole node's area and perimeter (3.42 um2 and 28 um) a second time. The dummies now have their gate and outer diffusion on VSS and stand in the schematic as off devices, which LVS keeps.

Each step below was drawn and measured with `signoff sim signoff/alkrest.toml comparator_delay --corner tt` for the energy and `--corner ss_cold` for the delay, with the offset sigma over the 30 samples of `signoff sim signoff/alkrest.toml comparator_offset --corner tt` at seeds 1 to 30. Steps 2 to 4 were read again at their commits for the offset. Each later step keeps the earlier ones.

| Step | Change | Evaluation | Delay at ss_cold | Offset sigma | Column at tt |
|---|---|---|---|---|---|
| 0 | Comparator as it stood | 480.4 fJ | 1.574 ns | 2.74 mV | 6.0015 pJ |
| 1 | End dummies with gate and outer diffusion on VSS, listed in the schematic (kept) | 434.0 fJ | 1.502 ns | 2.91 mV without breakpoints, 2.79 mV with them | see below |
| 2 | Clock NOR drives the tail and reset gates itself with a 4 um PMOS stack, both clock buffers removed | 385.1 fJ | 1.225 ns | 3.89 mV | not run |
| 3 | A free track between the OUTP and OUTN crossings | 384.0 fJ | 1.212 ns | 2.94 mV | not run |
| 4 | Tail 1 um, PMOS latch one 1 um finger a device, output drivers 0.84 and 0.42 um | 359.9 fJ | 1.437 ns | 2.89 mV | not run |
| 5 | End dummies as poly beyond the diffusion | 351.5 fJ | not run | not run | not run |
| 6 | Latch output inverters and their followers with 0.42 um PMOS | 345.7 fJ | 1.586 ns | 3.48 mV | 5.4779 pJ |

The offset sigmas of steps 0 and 1 come back with the offset deck as it stood before de48efd put a breakpoint every 100 ps across each decision, and not with the committed deck. In copies of the tree at c798a6c, whose comparator and offset deck are those of 4f42fe5, `signoff sim signoff/alkrest.toml comparator_offset --corner tt --samples 30` read 2.79 mV with a mean of -1.72 mV for the kept comparator on the committed deck, the figure of the offset_sigma row in the clean-clone CI run of 4f42fe5. With the deck before de48efd and nothing else changed, the same command read 2.91 mV with a mean of -1.70 mV. Nine of the 30 samples moved by one 0.5 mV step of the fine ramp, eight of them towards the mean, and the other 21 did not move. The comparator as it stood, in copies at 821357a and de48efd, read 2.74 mV on the deck before the breakpoints and 2.75 mV on the deck with them. Steps 2 to 6 were not run again, so the deck of their figures is not known.

Step 1 misses the 2.75 mV offset budget by 0.04 mV on the committed deck, which signoff/pending lists as offset_budget, and steps 2 and later miss it by more. At seeds 31 to 60, in copies of the tree, the comparator as it stood read 2.96 mV, step 4 4.03 mV and step 6 3.64 mV, so the larger sigma of those steps is not the draw of one seed set. With mismatch off, a 20 mV gate shift on one device moved step 6's trip point by 20.25 mV for a pair device, 2.0 mV for an NMOS latch device and less than 0.5 mV for a PMOS latch device, a reset switch or a latch output inverter, which accounts for about 2.5 mV. The rest was not traced. The likeliest cause is the slower evaluation edge once the NOR drives the tail and the reset gates directly, which leaves the minimum-size reset switches, with their large threshold mismatch, more time to set which side starts ahead, but no run separated it. Step 1 keeps the clock chain and every active device of the comparator as it stood, and it is kept.

The column target of 5.4 pJ at tt is therefore missed. Steps 2, 4 and 6 are the three recorded attempts below it, and the one that reached 5.4779 pJ broke the offset budget. A logic attempt was not made in this round, because the earlier four (Energy on random row sets, Comparator energy, fourth attempt) found at most 0.05 pJ there without losing setup or hold.

## Kickback on the lines

The first margin table from measured terms (`make margin`) left -1.07 mV to spare at sf_cold, against the 2 mV that the plan asks for. Its largest term after the offset was the kickback, 6.35 mV at sf_cold and 4.25 mV at ss_cold, taken as the comparator_memory bench's trip point on the lines (+4.7 mV at sf_cold) less the offset bench's mean with stiff inputs. With mismatch off, the offset bench put the trip point at -0.75 mV at sf_cold, so the lines themselves moved it by about 5 mV. Their wiring to INP and INN differs by less than 0.2 fF, and a replica capacitor 2.7% larger or smaller moved the trip point by less than 1 mV, so neither explains it. The cause was the return path of the line's capacitance. CL's units return through their plate drivers, whose resistance lets the plates follow part of the comparator's kick, while RL's capacitor sat straight on VSS. A resistor of 200 ohm under RL's capacitor brought the trip point on the lines to -0.01 mV at sf_cold in a copy of the precharge block. The kit's resistors do not track the drivers over the corners, so RL's capacitor now returns through an nfet_01v8 held on by VDDC. With its width swept in the same copy, the trip point on the lines was as follows, against the trip point with stiff inputs.

| Corner | Stiff inputs | NMOS 3 um | NMOS 4 um (kept) | Capacitor on VSS |
|---|---|---|---|---|
| tt | -0.25 mV | -1.39 mV | -0.01 mV | +3.70 mV |
| ss_cold | -0.25 mV | -0.66 mV | +0.28 mV | +3.05 mV |
| ff_hot | -0.75 mV | -1.98 mV | -0.10 mV | not run |
| sf_cold | -0.75 mV | -0.20 mV | +0.77 mV | +4.70 mV |
| fs_hot | -0.25 mV | -1.93 mV | -0.18 mV | not run |

These runs used the comparator as it stood. With the kept comparator `make margin` read the trip point on the lines at -0.28 mV at ss_cold and -0.18 mV at sf_cold, and 5.08 mV and 2.66 mV to spare.

## Line settling hidden by the integrator's ringing

The first timing of the line's settling read the column bench's own waveform and put the last exit of CL minus RL from a band of 0.05 LSB at 9.0 ns after the edge for bit 3 at tt and 50 MHz (the column run of `make` on c798a6c), and at 4.0 to 4.7 ns in the 100 MHz runs of `make review-100mhz`, against 1.0 to 2.1 ns for the other bits at tt. Once the line has stepped, the solver takes steps of 0.5 to 2 ns, and the trapezoidal rule then leaves a ringing from one time point to the next, which reads 337.3, 343.8 and 337.8 mV on three successive points at tt and swings about 10 mV at sf_cold. That is 0.1 to 0.2 LSB, more than the band, so the figure timed the ringing and not the plates. The same deck with the gear integrator (`options = "klu method=gear"` in bench/column_gear.toml) shows no such alternation, returns every code, and times bit 3 at 1.74 ns at tt and 100 MHz. The column bench therefore prints no settling figure, and `make review-100mhz` times the settling on gear runs with tools/line_settling.py (Design review runs, "Column at 100 MHz"). The sign-off benches keep the trapezoidal rule, because their decisions and figures were all measured with it, and their decisions fall inside the breakpoints that hold the step under 50 ps.

## MIM pitch of the drawn line

The plan put the units on a 3.3 um pitch, from the MIM's own 0.84 um spacing. Magic also keeps any metal 3 that is not a MIM's own bottom plate 1.34 um from the MIM, and the kit's KLayout deck keeps bottom plates 1.2 um apart. Units with separate bottom plates therefore sit 4.0 um apart along a column, and 4.4 um across, where each plate's tab for its via2 lies between the columns. The replica units share one plate, so their spacing could be smaller, but they keep the same pitch so that RL's units and wire copy CL's.

## Plate vias too close to the MIM

The first DAC units put their plate via2 0.1 um from the MIM, which the rule allows. Magic measures from the via's metal 2 enclosure, so it reported 33 capm.8 errors, and KLayout found the via2 outside the half unit's shorter plate. The DAC units' vias now sit 0.16 um from the MIM and 0.5 um above the plate's lower rim, where the half unit's plate also holds them.

## Via4 on the MIM's contacts

The first straps dropped to metal 5 through a via4 over the first unit's via3 grid. Magic read the stacked cuts as a MIM contact under 0.32 um wide and reported three errors. Each via4 now sits on its strap below the first unit, where no via3 lies.

## Tile joins in the bitcell

The bitcell passed DRC alone but not stacked. Its compute NMOS dropped to the VSS rail in li at the same x at the top and at the bottom, so the drops of two stacked cells touched across the join and broke the li spacing. The upper drop now moves 0.4 um aside. Every drawn tile is checked in a stack of three before it is placed.

## Plate buses cost 0.29 pJ a conversion

With the DAC's plate buses 0.3 um wide under RL's bottom plate, each bus also coupled to its neighbours and to that plate, and the five plates held 89 fF besides their units. Each plate rises once a conversion, at its rejected trial or at the next precharge, so the column at tt took 6.13 pJ against the 6 pJ limit. The same run with the plates' parasitics taken out of the extraction took 5.81 pJ. The buses now run at minimum width, 1.2 um apart, in a channel beside the array with nothing above them, and the smaller bits sit near the array's centre, which cut the plates' wiring to 51 fF. The column bench then read 5.99 pJ, under the limit but with almost nothing to spare, and the 5.4 pJ target stays open in signoff/pending.

## DAC plates coupled into RL

In the first placement RL's join and one of its risers crossed the plate buses below the array, and the extraction gave 0.89 fF from the DAC's plates into RL, enough to move RL by 1.5 mV at a trial of bit 3. A metal 3 plane on VSS now lies under the lines' joins, and the buses no longer pass under RL, which leaves 0.21 fF.

## Model step against the drawn unit

On the extracted line the model's step read 5.8% low. The model bench took Cu from a DAC simulated from its schematic, while each drawn unit also holds the fringe from CL's strap to its bottom plate's rim, 0.85 fF on 14.05 fF. The charge deck now measures Cu on the drawn DAC's bit 0 unit inside the extracted line, which holds the same fringe as a cell's unit, and the step agrees within 0.1% at tt.

## Precharge deck started every node at zero

With the drawn line in the precharge_settle deck, the deck's start from zero volts (`uic`) left every cell's and DAC plate's node to charge at the first time step, and that pushed the lower line through its settling threshold before the precharge pulse began, so the deck printed a settling time of -1.28 ns. The deck now solves its operating point with the two lines held at their starting levels and then runs from there.

## Write coupling read on the integrator's ringing

The first record of writes during conversions compared each written conversion's overdrive with that of its quiet twin on a trapezoidal run and read 2.87 mV, 0.054 LSB, over the 0.05 LSB that the plan allows. The largest difference came 0.2 ns before a decision, where the solver's 2 ns steps left the floating line ringing by a few millivolts from one time point to the next, and a few time points later the same pair differed by 0.24 mV. The record now runs with the gear integrator and reads 0.161 mV, 0.0031 LSB.

## Activation drivers in the drawn line's configuration

The first clean-clone run of signoff/line.toml failed model_lsb and line_ct_units with "act_driver has no layout yet". A configuration of kind analog judges a row only on drawn blocks, and the model decks drove the line's ACTB inputs through the activation drivers, which are not drawn. The model decks now drive each ACTB as its activation's complement from a source through 1 kohm, as a driver would, and both configurations run the same decks.

## Energy with the kit cells extracted

The column bench first simulated the logic's kit cells and the comparator's latch loads from the kit's plain SPICE, whose transistors have no junction area and whose cells hold no wiring, and read 5.9913 pJ a conversion at tt. With every kit cell taken from the capacitance extraction of the kit's own layout (bench/kit_cells.toml), `signoff sim signoff/alkrest.toml column --corner tt` read 7.6172 pJ, VDDC 6.14 pJ and VDDL 1.35 pJ, over the 6 pJ limit. Copies of the two column decks with a 0 V source in each block's and each kit cell's VDDC supply, diagnostic decks and not project benches, split VDDC over the sweep as follows, in pJ a conversion.

| Part | Plain netlists | Extracted |
|---|---|---|
| Comparator | 1.682 | 1.705 |
| Sequencer flops (three dfrtp_1) | 0.542 | 1.065 |
| Activation latches (fifteen dlxbp_1) | 0.443 | 0.795 |
| Decision, code and flag latches | 0.349 | 0.634 |
| Gates and delay cells of the logic | 1.180 | 1.595 |
| Activation drivers, precharge drivers and CMPB loads | 0.332 | 0.346 |
| VDDC in all | 4.529 | 6.140 |

In decks of single extracted cells at tt, a dfrtp_1 takes 43 fJ for each clock cycle in which its data stays and 83 fJ for one in which it changes, against 17 fJ and 42 fJ on the plain netlist, and a latch takes 28 fJ for each opening of its gate, against 12 fJ. The three attempts below were each measured first on a logic-only deck at tt (the logic's netlist with every kit cell extracted, the activation drivers, 24 conversions of random row sets and random decisions from a source on CMP, VDDC energy a conversion over 16 of them), also a diagnostic deck.

| Attempt | Change | Logic-only deck | Column at tt |
|---|---|---|---|
| 0 | Logic as it stood | 4.104 pJ | 7.6172 pJ |
| 1 | Each sequencer flop a dfrtn_1 on its own low-half gate, opened only in the cycles at whose end its bit changes (taken back) | 4.097 pJ | not run |
| 2 | Each cycle decode from the bits that tell its state apart, and the next state as the Johnson shift itself (kept) | 3.939 pJ | not run |
| 3 | Attempt 2 with the activation latches as dlxtp_1, whose one output drives a nor2b gate, in place of dlxbp_1 (kept) | 3.891 pJ | 7.3289 pJ |

In attempt 1 the flops took 0.71 pJ instead of 1.07 pJ, but each gate pulse into a flop's clock cost about 24 fJ and the enable decodes about as much again, so the logic saved 0.007 pJ. Attempt 3 keeps every code at tt, sf_cold and ss_cold, and the RTL, gate-level and logic benches, the reset test and the flow pass with it.

The parts that every conversion of this design needs add up to about 4.7 pJ at tt: four comparator evaluations (1.70 pJ in the diagnostic column deck), the plates' charge from VDDL (1.29 pJ, of which a charge-redistribution calculation with Ct of 32 units gives 1.04 pJ to the units alone), the sequencer's three flops over five clock cycles with six bit changes (0.89 pJ from the single-cell figures), fifteen activation latch openings (0.42 pJ), eleven other latch openings (0.31 pJ) and the output loads on VDD (0.12 pJ). The 6 pJ limit would leave 1.3 pJ for everything else, the gates that open those latches, the activation delay cells, the decodes, the activation drivers and the precharge driver, which take 2.6 pJ after attempt 3. None of the three attempts came near halving that part, and the comparator's own attempts under its energy budget raised its offset over budget (Comparator energy against its offset). The energy row therefore stands in signoff/pending at 7.3289 pJ, missed.

## Wake bench released on the early phase

With the kit cells extracted, the wake bench read 226.4 ns at ss_cold and 225.5 ns at sf_cold, one clock period under the 246 ns of the worst phase. Its search runs took the solver's 0.5 ns steps where the headers turn on, and its last run 50 ps corners there, which moved power-good's edge by a few hundred picoseconds and put the last run on the early side of the phase that the search had found. Every run of the search now takes the same corners, and the bench reads 246.24 ns at ss_cold and 245.36 ns at sf_cold.

## CI over its limit with the kit cells extracted

The first clean-clone run of `.ci/run` with the kit cells extracted took 2244 s against 30 minutes. signoff starts the rows in the order of the limits file and divides a configuration's cores among its faults, so the PD pulse and wake runs started only after the seven column runs, and the offset fault's 30 samples ran four at a time on an otherwise idle machine. `make test` now gives each configuration two simulation slots a core, the offset deck stops once OUTP has flipped, and CI leaves out the plain make's repeat of the column at tt. The run on 46cdecd took 1624 s and the one on a0f14c4 1706 s.

## CI over its limit again

The clean-clone CI run of d14bc9d took 1976 s and 244 CPU minutes, and signoff/alkrest.toml ended SIGNOFF FAIL on its spec check. The part of its log that was kept named no row. In the last local clean-clone run, on a0f14c4, the wake run at ss_cold had taken 1120 s of the bench's 20 minute limit, and the CI machine ran about 16% slower than the local one, so that run's time-out is the likely cause. The wake and PD pulse decks now search the first eighth of the period in four runs instead of half the period in six, at the same 0.16 ns resolution, and fail if no search run was early. The wake deck's first run stops once power-good has risen, and the deck fails if its last run was not the late case. The offset decks limit their step to 0.5 ns outside the decisions, and the offset deck's coarse ramp moves 6 mV a period. The line configuration runs the model bench without the comparator's decks (`--line`), and CI builds the gm/ID tables beside the tests. Every row kept its figure, and the offset sigma moved from 2.788303 to 2.788293 mV. The clean-clone run of 2942a62 took 1349 s and 169.0 CPU minutes, and its wake runs took 664 to 771 s.

## cpu_minutes counts wall-clock time

The column, power-down and PD pulse scripts print cpu_minutes from ngspice's total analysis time, which ngspice measures in wall-clock time. Two runs of one offset deck pinned to one core each read 25.5 s of analysis time against 13.1 s of CPU time. On a loaded machine the figure therefore counts the waiting too, and the CPU minutes that earlier records give for those benches are wall-clock minutes. The figure keeps its name, because the crossing and review tables are written from logs that print it, and the README and the review runs call it analysis time. The model bench's cpu_minutes is the CPU time of its ngspice runs.
