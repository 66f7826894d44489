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

The comparator is drawn (layout/comparator.py, picture below) and every bench of both configurations simulates its capacitance extraction. Every other block is simulated from its schematic with junction areas and estimated wire loads. The real-number model is not built yet. Unless the table says otherwise, each figure comes from the clean-clone run of `.ci/run` on commit dc4244b, whose `signoff run signoff/alkrest.toml` ended SIGNOFF OPEN, with every failing item in signoff/pending and whose `signoff run signoff/comparator.toml` ended SIGNOFF PASS. You repeat one figure with `signoff sim signoff/alkrest.toml BENCH --corner CORNER`.

| Row | Limit | Result | Where | Bench | Source |
|---|---|---|---|---|---|
| codes_typical | 0 wrong codes | 0 | tt | column | schematic, comparator extracted |
| codes_every_corner | 0 wrong codes | 0 at each of the five corners | all | column | schematic, comparator extracted |
| codes_100mhz (stretch) | 0 wrong codes | 0 | tt and ss_cold | column at 100 MHz | schematic, comparator extracted |
| offset_sigma | 5 mV (stretch 3 mV) | 2.28 mV, mean -0.97 mV | tt, 30 samples | comparator_offset | extracted |
| comparator_delay | 2 ns | 1.51 ns (1.53 ns in signoff/comparator.toml) | ss_cold (1.03 ns at tt) | comparator_delay | extracted |
| energy | 6 pJ | 6.17 pJ, missed (largest conversion 6.76 pJ, VDDC 4.92, VDDL 1.13, VREF 0.0003) | tt | column | schematic, comparator extracted |
| powerdown_current | 2 uA | 0.038 uA with every weight kept | ff_hot | powerdown | schematic, comparator extracted |
| wake_up | 300 ns | 245.8 ns | ss_cold (243.7 ns at tt) | wake | schematic, comparator extracted |
| model_lsb | 3% | not built | | | model |
| logic_bench, logic_reset | 0 | not built | | | |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 ns, 0 ns, 0 | not built | | | |
| logic_rtl_bench (own row) | 0 failed checks | 0 of 5687 | | logic_rtl | RTL |

The column bench also prints the smallest line overdrive just before a decision (24.7 mV at tt, 21.6 mV at ss_cold, 21.1 mV at sf_cold and 21.9 mV at ss_cold and 100 MHz) and its CPU time (7.0 minutes at ss_cold, and 9.1 at sf_cold, the slowest, while the other runs shared the machine). That run of `.ci/run` took 15.4 minutes on 8 cores. A second clean-clone run on commit 9da85c3, which changed only how the measurement scripts read the CODE bus, gave the same figures and verdicts in 15.4 minutes. The energy at tt is the mean over the sweep of counts from random row sets, with VREF's share counted, and it misses the 6 pJ limit, as signoff/pending records. The logic's power report (OpenROAD report_power at 50 MHz, typical Liberty, `make logic-power`) gives 3.57 pJ a conversion, of which 1.25 pJ runs on the free clock, on the RTL bench's shuffled random activity.

Each block's shortest bench was also run at the crossings of the specification's ranges, which doc/crossings.md records, and the design review's longer runs (wake phases, PD pulses, a clock stop, plate settling) are in doc/review_runs.md. A PD pulse of a few nanoseconds is followed by a restart that takes up to 340.9 ns at ss_cold, which signoff/pending lists. The column has no feedback amplifier and no self-biased block, so no stability or start-up row applies. The wake-up row covers the power-up of the periphery.

## Comparator layout

![Comparator layout](doc/comparator_layout.png)

The comparator is 17.3 um by 36.4 um. Its input pair has four 2 um fingers a device at L 0.5 um in two rows, ABBA over BAAB around the tail sources, with an end dummy at each row end tied to the drain it abuts. The latch pairs are two 1 um fingers a device, interdigitated, and the x-side and y-side devices of the RS latch mirror each other beside the latch rows. The enable inverter, clock NOR and buffers sit on the axis below the core. The extraction holds 97.6 fF of wiring, with x at 7.56 fF against y at 7.46 fF (1.43%) and p at 7.23 fF against q at 7.31 fF (1.12%), from `signoff extract signoff/comparator.toml comparator` and tools/extracted_caps.py.

## Building and testing

You need the machine's EDA tools (ngspice, Yosys, Icarus Verilog, OpenROAD), the SKY130 kit in `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the gm/ID tables, synthesises the logic to kit cells and writes its SPICE netlist, writes the bench stimulus, and runs the whole column at typical, printing each conversion's count and code |
| `make layout` | Draws the comparator with layout/comparator.py into build/gds/comparator.gds |
| `make test` | Runs the measurement tests (pytest), then `signoff run` on signoff/alkrest.toml and on signoff/comparator.toml |
| `make review` | Runs the design review's block benches (precharge settling, cell leakage and writes, power control at every corner, the comparator noise estimate, the logic power report) |
| `make review-runs` | Runs the design review's longer records (wake phases, PD pulses, clock stop, plate settling), whose results doc/review_runs.md keeps |
| `make crossings` | Runs each block's shortest bench at the five crossings of the specification's ranges and writes doc/crossings.md |
| `make logic-sim` | Runs the RTL bench of the control logic in Icarus |
| `make layout-png` | Draws doc/comparator_layout.png from the GDS with KLayout |

`.ci/run` installs what the build uses and calls `make test`, then prints `signoff/pending`.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| ACT[14:0] | input | VDDC | Activations, captured at the rising edge that starts cycle 1 |
| WE, WADDR[3:0], WDATA | input | VDDC | Weight write port, synchronous to CLK. Every cycle with WE high at a rising edge writes one row (0 to 14) in the low half of the next cycle. Address 15 writes nothing. Writes are ignored from PD assertion until VALID first rises after release, including a write sampled on that edge |
| CLK | input | VDDC | 50 MHz clock (100 MHz stretch) |
| PD | input | VDD | Power-down, active high, asynchronous. Any PD pulse holds power-good low for at least two clock periods |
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
| rtl/, tb/, flow/ | Control logic, its Icarus bench, and its synthesis and power scripts |
| bench/ | ngspice benches (the stimulus files are written by tools/column_stimulus.py), and bench/crossings.toml with the crossing corners and the review benches that CI does not run |
| signoff/ | The locked limits, the two sign-off configurations (the column and the drawn comparator) and the pending list |
| layout/ | The comparator's gdstk layout script and its picture script |
| alkrest/, tests/ | Python measurement code and its pytest cases |
| tools/ | gm/ID table script, stimulus writer, logic netlist writer |
| doc/ | Design review table and design notes |

Packages used beyond the machine's tools are numpy, scipy, pytest and gdstk from PyPI and make and patch from Debian.
