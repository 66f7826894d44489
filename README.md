# Alkrest

Alkrest is a binary compute-in-memory column for SKY130, built as a hard macro beside a microcontroller's CPU. Fifteen 6T cells each hold one weight bit. When the column converts, every row whose activation and weight are both one pushes one unit of charge onto a shared compute line, and a 4-bit charge-redistribution SAR on the same line returns the count as a code. The comparator is a StrongArm latch followed by the symmetric AND-OR RS latch of the StrongArm and symmetric RS latch comparator paper (Section 3), whose two outputs have equal drive and delay. The column converts once every five clock cycles (100 ns at 50 MHz), and it sleeps with its periphery switched off and its weights kept.

## Block diagram

```
                 VDD (always on)                                  VREF (1.0 V)
                   |                                                |
  PD --------> [power control: PD filter, staged headers] --> VDDC, VDDL (switched)
                   |                                                |
  WE WADDR WDATA -> [control logic] --> [word-line drivers] --> 15 x [bitcell]
  ACT[14:0] ------> [control logic] --> [activation drivers] -->   6T + AND pair + Cu
  CLK ------------> [control logic] --> [DAC drivers] --> [DAC 8,4,2,1 Cu + Cu/2]
                         ^                                   |  bottom plates
                         |                                   v
                         +--- [comparator] <-- CL (top plates) <-- [precharge switch] <-- VREF
                              StrongArm          RL (replica)  <-- [precharge switch] <-- VREF
                              + AND-OR RS latch
  CODE[3:0] VALID <-- [output clamps] <-- control logic
```

## Results

The comparator and the compute line (the 15 cells, the DAC, the precharge and the replica) are drawn (layout/comparator.py and layout/line.py, pictures below), and every bench of the three configurations simulates their capacitance extractions wherever it holds them. Every kit standard cell that a bench holds, those of the synthesised logic and the latches that load the comparator, is simulated from the capacitance extraction of the kit's own cell layout (bench/kit_cells.toml), because the kit's plain netlists give their transistors no junction area and hold none of the cells' wiring. The other blocks (power control, activation, word-line and write drivers, and output clamps) are simulated from their schematics. The real-number model (model/alkrest_column.sv) takes its parameters from transistor runs at each corner, and doc/datasheet.md describes the macro for its users. Unless the table says otherwise, each figure comes from the clean-clone run of `.ci/run` on commit 2942a62, in which `signoff run` ended SIGNOFF OPEN for signoff/alkrest.toml, whose energy row misses its limit and stands in signoff/pending, with its two planted faults caught, and SIGNOFF PASS for signoff/comparator.toml and for signoff/line.toml with the bitcell fault caught. signoff/pending also lists two design targets that are not met, the 5.4 pJ energy target and the 2.75 mV offset budget. You repeat one figure with `signoff sim signoff/alkrest.toml BENCH --corner CORNER`.

| Row | Limit | Result | Where | Bench | Source |
|---|---|---|---|---|---|
| codes_typical | 0 wrong codes | 0 | tt | column | comparator, line and kit cells extracted, the rest from schematics |
| codes_every_corner | 0 wrong codes | 0 at each of the five corners | all | column | comparator, line and kit cells extracted, the rest from schematics |
| codes_100mhz (stretch) | 0 wrong codes | 0 | tt and ss_cold | column at 100 MHz | comparator, line and kit cells extracted, the rest from schematics |
| offset_sigma | 5 mV (stretch 3 mV) | 2.79 mV | tt, 30 samples | comparator_offset | comparator extracted |
| comparator_delay | 2 ns | 1.50 ns with a 100 ps CLK edge at the pin, which a slower clock edge lengthens | ss_cold (1.01 ns at tt) | comparator_delay | comparator and its latch loads extracted |
| energy | 6 pJ | 7.3289 pJ, missed, with 20 fF on each of CODE[3:0] and VALID (largest conversion 7.99 pJ, VDDC 5.92, VDDL 1.29, VREF 0.0004) | tt | column | comparator, line and kit cells extracted, the rest from schematics |
| powerdown_current | 2 uA | 0.0387 uA with every weight kept | ff_hot | powerdown | comparator, line and kit cells extracted, the rest from schematics |
| wake_up | 300 ns | 246.2 ns | ss_cold (243.9 ns at tt) | wake | comparator, line and kit cells extracted, the rest from schematics |
| model_lsb | 3% | 0.39% (0.05% at tt) | fs_hot | model | model against the extracted line and comparator, in both signoff/alkrest.toml and signoff/line.toml |
| logic_bench | 0 failed checks | 0 of 248528 over eight brackets | | logic | model with the RTL |
| logic_reset | 0 unknown outputs | 0 | | logic | model with the RTL |
| flow_setup_slack | 0 ns | 0 ns (a latch borrowing time) | slow and fast Liberty | flow | routed and simulated netlists |
| flow_hold_slack | 0 ns | 0.062 ns | fast Liberty | flow | routed and simulated netlists |
| flow_violations | 0 | 0 | | flow | routed |
| logic_rtl_bench (own row) | 0 failed checks | 0 of 5687 | | logic_rtl | RTL |
| model_codes (own row) | 0 wrong codes | 0 at each of the five corners | all | model | model with measured parameters |
| pd_pulse_restart (own row) | 300 ns | 260.2 ns (249.4 ns at ff_hot) | ss_cold | pd_pulse, 0.1 ns pulse in the worst phase | comparator, line and kit cells extracted, the rest from schematics |
| pd_pulse_weights (own row) | every weight kept | kept | ss_cold and ff_hot | pd_pulse | comparator, line and kit cells extracted, the rest from schematics |
| pd_pulse_valid_codes (own row) | 0 wrong codes with VALID high | 0 | ss_cold and ff_hot | pd_pulse | comparator, line and kit cells extracted, the rest from schematics |
| line drc and lvs (signoff/line.toml) | clean in Magic and KLayout, matched by netgen | clean, matched | | | line layout |
| line_ct_units (own row, signoff/line.toml) | 36 units | 33.86 units (33.32 at tt, 32.84 at ss_cold) | ff_hot | model | line and comparator extracted |
| line_replica_match (own row, signoff/line.toml) | 5% | 1.27%, RL over CL | tt | extraction | line extracted |

That run built every step from source and then ran `make test`, which starts the three configurations side by side with two simulation slots a core. It took 1349 s (22.5 minutes) on 8 cores with the machine to itself and 169.0 CPU minutes, which .ci/run counts over every process that it waited for. signoff/alkrest.toml took 1329 s, 1285 s in its rows and 44 s in its two faults, and signoff/line.toml 204 s and signoff/comparator.toml 161 s beside it. The column runs are the longest. On the loaded machine each took 1174 to 1248 s of wall-clock time, about twice the 621 s that the tt run's deck took alone on the same machine. The bitcell fault runs in signoff/line.toml, because signoff shares a configuration's cores among its faults. The column bench also prints the smallest line overdrive just before a decision (25.1 mV at tt, 22.2 mV at ss_cold, 22.1 mV at sf_cold, 22.3 mV at fs_hot, 25.6 mV at ff_hot and 22.0 mV at ss_cold and 100 MHz) and, as cpu_minutes, ngspice's analysis time, which ngspice measures in wall-clock time, so on a loaded machine it counts the waiting too. The column, wake and offset decks put a breakpoint every 100 ps across each decision, because the solver's own steps there moved the trip point by millivolts at sf_cold (doc/design_notes.md, "Decisions at sf_cold and the solver's time step"). The wake and PD pulse decks also put one every 50 ps where the headers turn on, because a coarser step there can flip a cell in the simulator alone (doc/design_notes.md, "Cells flipped by a coarse step in the PD pulse bench"). The offset deck stops each sample once OUTP has flipped, because the rest of its ramp decides nothing, and limits its step to 0.5 ns outside the decisions. The energy at tt is the mean over the sweep of counts from random row sets, with VREF's share counted, and it misses the 6 pJ limit by 22%. On a logic-only deck the logic's extracted kit cells take 3.79 pJ a conversion, most of it in the sequencer's three flops, which are clocked every cycle, and in the fifteen activation latches, which open every conversion. Three attempts on the logic won back 0.29 pJ, and the parts that every conversion needs take about 4.7 pJ on their own, so the row stands in signoff/pending with its best figure (doc/design_notes.md, "Energy with the kit cells extracted"). The comparator takes 447.0 fJ an evaluation at tt with its latch loads extracted (`signoff sim signoff/alkrest.toml comparator_delay --corner tt`, figure energy_fj). The setup slack of 0 ns is a decision latch borrowing time from CMP.

`make margin` puts the half-LSB margin at 1.6 V together from measured terms. On the drawn line of commit bafb80d it keeps 5.37 mV to spare at ss_cold and 3.28 mV at sf_cold, against the 2 mV that the plan asks for (doc/design_review.rst, case 32). `make clock-variants` ran the column at sf_cold with each of the comparator's 15 clock-path devices 25% narrower and 25% wider, on the line from its schematics before it was drawn, and all 30 variants returned every code (doc/review_runs.md). It was not run again on the drawn line. Neither target was run again once the kit cells were simulated from their extractions.

Each block's shortest bench was also run at the crossings of the specification's ranges on the extractions of the comparator and the line of commit 546fb36, and every figure met its limit (doc/crossings.md). The design review's longer runs (wake phases, PD pulses, a clock stop, plate and precharge settling, writes during conversions, clock-path variants, the column at 100 MHz) are in doc/review_runs.md, each with the commit whose line it ran. With idle rows written during conversions, the column at tt returned all ten written conversions with right codes, and the lines' overdrive moved by 0.0031 LSB against quiet twins, under the 0.05 LSB that the plan allows (`make review-coupling`, gear integrator). At 100 MHz the drawn line returns every code at all five corners, at tt and ss_cold in CI and at sf_cold, ff_hot and fs_hot with `make review-100mhz` on commit bafb80d, and with the gear integrator its plates settle to 0.05 LSB within 3.03 ns of their first move (sf_cold), against the plan's 3.5 ns. After a PD pulse of 0.1 to 3 ns that reaches VDD at the pin, power-good stays low 8.1 to 18.5 ns over every corner and crossing, and VALID returns with a right code within 260 ns. These records were made with the kit's plain cell netlists and were not run again with the kit cells extracted. The column has no feedback amplifier and no self-biased block, so no stability or start-up row applies. The wake-up row covers the power-up of the periphery.

## Comparator layout

![Comparator layout](doc/comparator_layout.png)

The comparator is 17.3 um by 36.0 um. Its input pair has four 2 um fingers a device at L 0.5 um in two rows, ABBA over BAAB around the tail sources, with an end dummy at each row end whose gate and outer diffusion sit on VSS, so that no dummy gate loads p or q. The schematic lists the four dummies as off devices, because LVS keeps them. The latch pairs are two 1 um fingers a device, interdigitated, and the x-side and y-side devices of the RS latch mirror each other beside the latch rows, each side holding the output drivers that its own latch outputs switch. The enable inverter, clock NOR and buffers sit on the axis below the core. The extraction holds 98.4 fF of wiring, with x at 7.01 fF against y at 6.94 fF (1.02%) and p at 6.31 fF against q at 6.42 fF (1.78%), from `signoff extract signoff/comparator.toml comparator` and tools/extracted_caps.py.

## Compute line layout

![Compute line layout](doc/line_layout.png)

The compute line (layout/line.py, circuit/line.spice) is the 15 cells, the DAC with its half unit, the precharge switches and the replica line, drawn as one block of 22.9 um by 91.8 um. Every MIM unit sits in one array of four columns on a pitch of 4.4 um by 4.0 um, which Magic's 1.34 um spacing from a MIM to unrelated metal 3 sets (doc/design_notes.md, "MIM pitch of the drawn line"). From left to right the columns hold the cells' units over the cells, replica units over the cells, replica units, and the DAC's units. The bitcell is drawn once, its unit above its devices, and placed 15 times. A row of dummy units closes each end of the array, and two more fill the slots beside the last cell, with both plates on VSS.

| Part | Placement and the matching it serves |
|---|---|
| Cells | Column 0, rows 1 to 15, each unit over its own 6T and AND pair |
| DAC | Column 3, rows 1 to 16, at the cell unit's size, orientation and pitch. Bit 3 takes rows 1 to 4 and 13 to 16, bit 2 rows 5, 6, 11 and 12, bit 1 rows 7 and 10, bit 0 row 8 and the half unit row 9, so every bit's rows have the array's centre as their mean and a linear gradient cancels to first order |
| Replica | Columns 1 and 2, 30 units and a half unit on one bottom plate that returns to VSS through the NMOS held on |
| CL and RL | A metal 4 spine over each column of units, joined below the array on metal 5 (CL) and metal 4 (RL). CL's spines are the outer two, so the two lines' wiring is alike, and a metal 3 plane on VSS lies under the joins |
| Plate buses | Minimum width, 1.2 um apart, in a channel beside the array with nothing above them, because their capacitance charges from VDDL at every conversion |
| Band | Precharge drivers, the two native switches and their dummies as mirror images about the axis between CL and RL, the replica plate's NMOS and the five plate drivers |

`signoff extract signoff/line.toml line` writes the extraction in seconds, and `python3 tools/line_extraction.py build/extracted/line.spice` prints its capacitances (the extraction bench of signoff/line.toml runs the same script).

| Figure | CL | RL |
|---|---|---|
| MIM units (kit model, 14.045 fF a unit) | 30.5 | 30.5 |
| Extracted wiring, fF | 45.0 | 51.0 |
| Total, fF | 473.4 | 479.4 (1.27% over CL) |
| Word lines, fF | 0.080 | 0.053 |
| Bit lines, fF | 0.041 | 0.095 |
| Activation lines, fF | 0.032 | 0 |
| Cell storage nodes, fF | 0.020 | 0.055 |
| Other cells' plates, fF | none | 0.189 |
| DAC plates outside the line's own units, fF | none | 0.206 |
| DAC inputs and precharge nodes, fF | 0.976 | 0.480 |

A cell's unit holds 14.76 to 14.83 fF from CL to its plate, against 12.5 fF from 2 fF/um2 over its drawn area and 14.045 fF from the kit's model, which adds 0.15 um to each side. The rest is the fringe from CL's metal to the plate's rim, and a DAC unit holds the same, about 0.79 fF. The model bench therefore measures Cu on the drawn DAC's bit 0 unit. The write nets (word lines, bit lines and storage nodes) couple 0.14 fF into CL in all, so even if every one of them swung the full supply the same way, CL would move by 0.51 mV, under 0.01 LSB.

## Model

The real-number SystemVerilog model (model/alkrest_column.sv) has the macro's ports and runs the control logic of rtl/alkrest_ctrl.sv unchanged. After each trial its line is VREF plus VDD times the sum over every plate of its capacitance and its step, divided by Ct, and its comparator decides the sign of CL minus RL plus its offset after its delay. The model bench (alkrest/model.py) measures Cu, Ct, the offset and the delay in transistor runs of its own at each corner, runs the model in Icarus with them, and compares the model's line step with the step of the transistor line, which holds the extractions of the drawn line and of the comparator, in reset. Cu comes from the charge of the drawn DAC's bit 0 unit inside the extracted line, and Ct from the line's response to a kit capacitor stepped onto it, so the comparison is no identity. The offset deck finds the comparator's trip point by 1 mV steps from -20 mV to 20 mV, then by 0.1 mV steps across the step in which the comparator flipped, and the model's offset is the middle of that 0.1 mV step. The bench also counts the codes that the model gets wrong over the counts 0 to 15 with these parameters, and row model_codes allows none at any corner, so a broken offset or delay in the model fails a row. signoff/line.toml runs the bench with `--line`, which leaves out the offset and delay decks and the model's codes, because its rows read only the line's figures and the model's step does not depend on the offset or the delay. doc/model_runs.md gives the bench's figures at every corner and the records that CI does not run (codes against count, random weights and activations, and a right-code yield over 1000 samples of offset and unit mismatch).

The logic bench (tb/alkrest_column_tb.sv) checks the RTL around the model in Icarus: every count from random weights and activations, back-to-back writes from every sequencer state, writes during reset and the held-invalid conversion, power-down in every state, short PD pulses in each clock phase and wake-up. After every release it checks that PRE holds the line at VREF from the releasing edge through the high half of the first cycle 0 and lets it go at the falling edge. Its reset test (tb/alkrest_reset_tb.sv) counts every unknown output after release.

Both benches run the model at brackets that cover every corner, every combination of the values below at once, and print their failures and unknown outputs summed over the eight brackets. A bracket is a stated limit, not a measurement. CU stays at 14 fF and VDD at 1.8 V.

| Parameter | Brackets | Reason |
|---|---|---|
| DELAY_NS | 0.4 ns and 2 ns | 2 ns is the comparator_delay row's limit. 0.4 ns is under half the fastest corner's 0.87 ns (ff_hot) |
| OFFSET | -14 mV and +14 mV | The offset's mean and five sigmas at the plan's 2.5 mV. Five sigmas at the 5 mV limit, 25 mV, exceed half an LSB (20.4 mV) at the largest Ct bracket, where a correct model returns wrong codes |
| CT | 364 fF and 618 fF | The model bench's Ct ran from 404.5 fF (ff_hot) to 561.5 fF (ss_cold) on the line from its schematics, and the brackets add 10% at each end. On the drawn line it runs from 420.5 fF to 577.8 fF, inside them. The line then steps 40.8 mV to 69.2 mV a count, around the corners' measured 47.9 mV to 57.7 mV on the drawn line |

`make -s logic-bench` ran both benches in 15.5 s of wall time on a shared machine, and the planted fault of row logic_bench reruns it.

## Logic flow

flow/flow.sh takes the logic through the kit's stock OpenROAD flow (platform sky130hd) to a routed layout under build/flow, with the slow and fast Liberty corners (ss_n40C_1v60 and ff_100C_1v95) and a 5% derate. The flow starts from the Yosys netlist that the column benches simulate (SYNTH_NETLIST_FILES), and the hand-placed clock and delay cells are dont_touch. Because the flow still adds hold cells and buffers that no bench simulates, the script also times the simulated netlist itself in OpenSTA with the same constraints and derate, and the flow bench prints the worse slack of the two netlists. The constraints (flow/alkrest_ctrl.sdc) give CMP its arrival from the comparator's fastest and slowest delay after the falling edge, the plate outputs their 7 ns settling budget before that edge, every CPU input a minimum delay of zero, and PG a false path.

Two details differ from the architecture's plan. The write port's capture gate is opened by WE itself, and the write flag that drives the word lines is a latch, so an idle port costs no clock. The flow builds no clock tree, because the hand-placed gates are the tree, and the routed clock network is the simulated one plus wire.

## Building and testing

You need the machine's EDA tools (ngspice, Yosys, Icarus Verilog, OpenROAD), the SKY130 kit in `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the gm/ID tables, synthesises the logic to kit cells and writes its SPICE netlist, writes the bench stimulus, draws every drawn block's layout, and runs the whole column at typical and 50 MHz, printing each conversion's count and code. signoff prints every row of the column bench for that one run, codes_100mhz among them, and only `make test` runs that row at 100 MHz. The target fails on a wrong code, and not on the energy row, which signoff/pending lists |
| `make layout` | Draws the comparator and the compute line with layout/comparator.py and layout/line.py into build/gds |
| `make test` | Runs the measurement tests (pytest), then `signoff run` on every configuration in signoff/ side by side, each with two simulation slots a core, printing each run's output as it comes and, at the end, each one's verdict and wall time |
| `make review` | Runs the design review's block benches (precharge settling, cell leakage and writes, power control at every corner, the comparator noise estimate, the logic power report) |
| `make review-runs` | Runs the design review's longer records (wake phases, PD pulses, clock stop, plate settling, the column at 100 MHz), whose results doc/review_runs.md keeps |
| `make review-coupling` | Runs the whole column at tt with the gear integrator while idle rows are written during conversions, and prints the written conversions' codes and the lines' shift against quiet twins |
| `make review-100mhz` | Runs the whole column at 100 MHz at sf_cold, ff_hot and fs_hot, the corners where CI runs it only at 50 MHz |
| `make margin` | Runs the model, offset, comparator_memory and plate_settle benches at ss_cold and sf_cold, and prints the half-LSB margin from their measured terms |
| `make clock-variants` | Runs the column at sf_cold with each clock-path device of the extracted comparator 25% narrower and 25% wider, and prints a table of their codes |
| `make crossings` | Runs each block's shortest bench at the five crossings of the specification's ranges and writes doc/crossings.md |
| `make logic-sim` | Runs the RTL bench of the control logic in Icarus |
| `make layout-png` | Draws doc/comparator_layout.png and doc/line_layout.png from the GDS with KLayout |
| `make logic-bench` | Runs the logic bench and the reset test around the model in Icarus |
| `make flow` | Places and routes the logic with the stock flow and prints its slacks and routing violations |
| `make flow-power` | Reports the routed logic's power with the RTL bench's activity |
| `make model-records` | Runs the model bench and the offset bench at every corner, then the model's records (doc/model_runs.md) |
| `make datasheet-runs` | Runs the comparator's delay against overdrive for the datasheet |
| `make datasheet-plots` | Draws the datasheet's curves into doc/ from a whole signoff run and the delay sweep (needs ImageMagick) |

`.ci/run` installs what the build uses, builds everything from source (`make logic stimulus layout`, then `make tables` beside the tests, which no test reads) and runs `make test`, and fails if any of them fails. It leaves out the column run of a plain `make`, which repeats the column bench of signoff/alkrest.toml at tt. It prints `signoff/pending` and, last, its wall time and the CPU time of every process that it started.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| ACT[14:0] | input | VDDC | Activations, captured at the rising edge that starts cycle 1 |
| WE, WADDR[3:0], WDATA | input | VDDC | Weight write port, synchronous to CLK. Every cycle with WE high at a rising edge writes one row (0 to 14) in the low half of the next cycle. Address 15 writes nothing. Writes are ignored from PD assertion until VALID first rises after release, including a write sampled on that edge |
| CLK | input | VDDC | 50 MHz clock (100 MHz stretch) |
| PD | input | VDD | Power-down, active high, asynchronous. A PD pulse that reaches VDD at the pin, even for 0.1 ns, holds power-good low for at least 2 ns and at most 55 ns, which resets the whole logic, and the column then restarts as after a release. A shorter pulse that does not reach VDD may be ignored, and the column then keeps converting without a restart |
| VREF | analog input | none | 1.0 V common-mode reference |
| CODE[3:0] | output | VDD clamp | Count of rows whose activation and weight are both one, updated at the edge that starts cycle 0 |
| VALID | output | VDD clamp | High while CODE is right for its conversion. Low for the first conversion after release and for a conversion during whose cycles 1 to 4 a row was written |
| VDD, VSS | supply | | 1.6 to 1.95 V |

CODE takes the result of the first conversion after release while VALID stays low. A write to address 15 does not mark its conversion invalid. A write cut short by PD leaves its row undefined.

## Conversion

| Cycle | Rising edge | Falling edge |
|---|---|---|
| 0, reset | Cell plates low, DAC plates high, half plate low, CL and RL joined to VREF, comparator in reset | CL and RL released from VREF together |
| 1, bit 3 | Activations captured, cell plates driven with ACT AND W, DAC 8 low, half plate high | Comparator decides d3 |
| 2, bit 2 | DAC 8 stays low if d3, DAC 4 low | Decides d2 |
| 3 and 4 | Bits 1 and 0 in the same way | Decide d1 and d0 |
| next 0 | CODE takes d3 d2 d1 d0, VALID updated | |

After bit k has been tried, CL = VREF + (N - D + 1/2) LSB, where N is the count, D the trial code and LSB = Cu VDDL / Ct. Every decision therefore has at least half an LSB of overdrive.

## Repository

| Folder | Contents |
|---|---|
| circuit/ | One hand-written SPICE subcircuit a block, and the column top |
| rtl/, tb/, flow/ | Control logic, its Icarus benches, its synthesis and power scripts, and the stock flow's script and constraints |
| model/ | Real-number model of the column and the make targets of its records |
| bench/ | ngspice benches (the stimulus files are written by tools/column_stimulus.py), bench/kit_cells.toml with the kit cells that every configuration holding them simulates from their extractions, and bench/crossings.toml with the crossing corners and the review benches that CI does not run |
| signoff/ | The locked limits, the three sign-off configurations (the column, the drawn comparator and the drawn line) and the pending list |
| layout/ | The comparator's and the compute line's gdstk layout scripts and their picture script |
| alkrest/, tests/ | Python measurement code and its pytest cases |
| tools/ | gm/ID table script, stimulus writer, logic netlist writer, datasheet curves |
| doc/ | Datasheet and its curves, design review table, design notes, model runs, crossings and review runs |

Packages used beyond the machine's tools are numpy, scipy, pytest and gdstk from PyPI and make, patch and gawk from Debian. The datasheet curves are drawn with the machine's ImageMagick, outside CI.
