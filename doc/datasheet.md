# Alkrest datasheet

Alkrest is a binary compute-in-memory column for SKY130, delivered as a hard macro that sits beside a microcontroller's CPU and runs small keyword and gesture classifiers. It holds fifteen one-bit weights in 6T cells. While it is awake it converts continuously, one conversion every five clock cycles, and each conversion returns a 4-bit code equal to the number of rows whose activation and weight are both one. It works from 1.6 V to 1.95 V and from -40 C to 125 C, and it sleeps with its weights kept.

Each cell drives the bottom plate of a 2.5 um by 2.5 um MIM unit through an AND pair of its weight and its activation. The units' top plates form one compute line, CL. A 4-bit charge-redistribution SAR on the same line (binary DAC units 8, 4, 2 and 1, and a half unit that puts every threshold midway between two counts) brings the line back towards the 1.0 V reference, so every close decision is made at 1.0 V. A StrongArm latch compares CL against a replica line RL and drives the symmetric AND-OR RS latch of the StrongArm and symmetric RS latch comparator paper (Section 3), whose two outputs have equal drive and delay. Staged header switches power the periphery down, and the cells and output clamps stay on VDD.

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

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| ACT[14:0] | input | VDDC | Activations, captured at the rising edge that starts cycle 1 |
| WE | input | VDDC | Write enable, sampled at every rising edge |
| WADDR[3:0] | input | VDDC | Row to write (0 to 14). Address 15 writes nothing |
| WDATA | input | VDDC | Weight to write |
| CLK | input | VDDC | 50 MHz clock (100 MHz stretch) |
| PD | input | VDD | Power-down, active high, asynchronous |
| VREF | analog input | none | 1.0 V common-mode reference |
| CODE[3:0] | output | VDD clamp | Count of rows whose activation and weight are both one. The energy figure holds with 20 fF on each of CODE[3:0] and VALID |
| VALID | output | VDD clamp | High while CODE is right for its conversion |
| VDD, VSS | supply | | 1.6 V to 1.95 V |

## Conversion

The macro converts as long as PD is low and CLK runs. A conversion takes five cycles. You present the activations before the rising edge that starts cycle 1, and CODE and VALID change at the rising edge that starts the next cycle 0, 100 ns later at 50 MHz.

| Cycle | Rising edge | Falling edge |
|---|---|---|
| 0, reset | Cell plates low, DAC plates high, half plate low, CL and RL joined to VREF, comparator in reset | CL and RL released from VREF together |
| 1, bit 3 | Activations captured, cell plates driven with ACT AND W, DAC 8 low, half plate high | Comparator decides d3 |
| 2, bit 2 | DAC 8 stays low if d3, DAC 4 low | Decides d2 |
| 3 and 4 | Bits 1 and 0 in the same way | Decide d1 and d0 |
| next 0 | CODE takes d3 d2 d1 d0, VALID updated | |

After bit k has been tried, CL = VREF + (N - D + 1/2) LSB, where N is the count, D the trial code and LSB = Cu VDD / Ct. Ct is the whole line's capacitance, 32.8 to 33.9 units on the drawn line's extraction with the comparator's input, the precharge switch and the wire. One count moves the line by about VDD/33, 48.6 mV at ss_cold (1.6 V) and 54.0 mV at tt, so every decision has about half an LSB of overdrive, less the comparator's offset.

## Writing weights

Every cycle with WE high at a rising edge writes WDATA into row WADDR in the low half of the next cycle. Writes may run back to back, and a write may start in any cycle of a conversion. A conversion during whose cycles 1 to 4 a row (0 to 14) is written returns VALID low, because its code may mix the old and the new weight. A write to address 15 writes nothing and does not mark its conversion invalid. Writes are ignored from PD assertion until VALID first rises after release, including a write sampled on that edge.

## Power-down and wake-up

PD high turns both header stages off at once and drops power-good. CODE and VALID are clamped low, every word line is clamped low and the logic is held in reset, while the cells keep their weights on VDD. The clock may keep running in power-down. A write cut short by PD leaves its row undefined, so you must write that row again. A PD pulse that reaches VDD at the pin, even for 0.1 ns, holds power-good low for at least 2 ns and at most 55 ns, so the logic is reset as a whole. A shorter pulse that does not reach VDD may be ignored, and the column then keeps converting without a restart. The power control bench measures 8.1 to 18.5 ns after pulses of 0.1 to 3 ns that reach VDD at the pin over the corners and the crossings of the supply and temperature ranges (`signoff sim bench/crossings.toml power_control --corner CORNER`). A pulse that resets the logic counts as a release, so VALID returns with a right code within the 300 ns wake-up time after it. After a 0.1 ns pulse in the worst phase it returns 260.2 ns after the pulse at ss_cold and 249.4 ns at ff_hot (`signoff sim signoff/alkrest.toml pd_pulse --corner CORNER`), with every weight kept.

After release the stage 1 headers charge the switched rails with a limited inrush. Power-good rises once VDDC passes about 80% of VDD, and the logic leaves reset at the second rising edge after power-good. The first conversion is held invalid while the rails settle, and VALID rises with the code of the second.

| Wake-up step, worst phase, 50 MHz | Time |
|---|---|
| PD release to power-good | at most 60 ns |
| Two rising edges after power-good | up to 40 ns |
| Conversion held invalid | 100 ns |
| First valid conversion | 100 ns |
| Release to VALID with a right code | at most 300 ns |

## Timing

ACT and the write port are sampled at rising edges of CLK. A CPU's flops may change them right after the sampling edge, because every input passes through a kit delay cell ahead of its capture latch or flop. A new value must arrive within 5 ns of the rising edge that launches it. CODE and VALID leave the logic 0.43 ns (fast) to 1.46 ns (slow) after the rising edge that starts cycle 0 and then pass the output clamps, whose delay these figures leave out and which grows with the load on the pin. PD is asynchronous.

| Parameter | Min | Max | Unit | Condition |
|---|---|---|---|---|
| CLK period | 20 | | ns | 50 MHz. The column also converts at 100 MHz (stretch), as below |
| Input hold after the sampling edge (ACT, WE, WADDR, WDATA) | 0 | | ns | Flow constraint, met at both Liberty corners |
| Input valid after the preceding rising edge | | 5 | ns | Flow constraint, met at both Liberty corners |
| CLK to CODE and VALID at the logic's outputs | 0.43 | 1.46 | ns | OpenSTA on the simulated netlist, ff_100C_1v95 and ss_n40C_1v60, 5% derate |
| Comparator delay after the falling edge | 0.81 | 1.50 | ns | Minimum at ff_hot, maximum at ss_cold, both with 10 mV overdrive and a 100 ps CLK edge at the pin, extracted. A slower clock edge adds to the delay |

The column converts at 100 MHz, the stretch clock, with every code right at each of the five corners on the drawn line. The clean-clone CI run on commit 2942a62 ran it at tt and ss_cold (row codes_100mhz), and `make review-100mhz` on commit bafb80d, with the kit's plain cell netlists, ran it at sf_cold, ff_hot and fs_hot. Runs of the same bench with the gear integrator at all five corners show that the plates settle to 0.05 LSB within 3.03 ns of their first move, at sf_cold, and that the line has settled at least 1.08 ns before each decision (Design review runs, "Column at 100 MHz").

The constraints that give these figures are in flow/alkrest_ctrl.sdc. The flow bench (`make flow`) times both the routed logic and the simulated Yosys netlist against them at the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners with a 5% derate, and prints the worse slack of the two.

## Model

The real-number SystemVerilog model, model/alkrest_column.sv, has the macro's ports with VDD and VREF as real inputs, and it runs the control logic of rtl/alkrest_ctrl.sv unchanged. You can use it in a system simulation in place of the transistor netlist. Its parameters are measured at each corner by the model bench.

| Parameter | Meaning | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| CU | Unit capacitance (fF) | 14.84 | 17.59 | 12.42 | 14.84 | 14.83 |
| CT | Line capacitance (fF) | 494.5 | 577.8 | 420.5 | 491.8 | 493.5 |
| OFFSET | Added to CL minus RL (mV), the negative of the comparator's nominal trip point | 0.75 | 0.45 | 1.25 | 1.15 | 0.45 |
| DELAY_NS | Comparator delay at 10 mV (ns) | 1.01 | 1.50 | 0.82 | 1.27 | 1.26 |
| PG_DELAY_NS | PD release to power-good (ns) | 40 | 40 | 40 | 40 | 40 |

CU, CT, OFFSET and DELAY_NS come from the model bench of the clean-clone CI run on commit 2942a62, whose offset deck resolves the trip point to 0.1 mV. CU is the drawn DAC's bit 0 unit in the line's extraction, with the fringe from CL to its plate's rim, and CT the extracted line's. PG_DELAY_NS is the model's default, which is the architecture's budget, not a measured figure. The model's line step agrees with the extracted line's within 0.39% at every corner (model_lsb row), and the model returns every code at every corner with these parameters (model_codes row). doc/model_runs.md gives the runs that made these figures, and the model's records of codes against count, random weights and activations, and right-code yield.

## Results

The table gives every row of the specification and the project's own rows, with each corner's figure, from the clean-clone run of `.ci/run` on commit 2942a62. `signoff run` ended SIGNOFF OPEN for signoff/alkrest.toml, whose energy row is missed and stands in signoff/pending, and SIGNOFF PASS for signoff/comparator.toml and signoff/line.toml, and the last column says which configuration gave each row. The comparator, the compute line and every kit standard cell (the logic's and the comparator's latch loads) are simulated from their extractions, and the other blocks from their schematics. A missed figure is marked as missed. The energy row holds with 20 fF on each of CODE[3:0] and VALID, which the output clamps charge from VDD, so a larger load on those pins adds to it. The worst value is shown where a corner holds several runs. A blank cell means that the row does not run at that corner, and the rows of the logic bench, the RTL bench and the flow, which run at no process corner, stand under tt.

<!-- results table: written by tools/datasheet_table.py -->
| Row | Limit | Unit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source | Configuration |
|---|---|---|---|---|---|---|---|---|---|
| codes_typical | at most 0 | codes | 0 |  |  |  |  | comparator, line and kit cells extracted | alkrest |
| codes_every_corner | at most 0 | codes | 0 | 0 | 0 | 0 | 0 | comparator, line and kit cells extracted | alkrest |
| codes_100mhz | at most 0 (stretch) | codes | 0 | 0 |  |  |  | comparator, line and kit cells extracted | alkrest |
| offset_sigma | at most 5 | mV | 2.7883 |  |  |  |  | extracted | alkrest |
| offset_sigma_stretch | at most 3 (stretch) | mV | 2.7883 |  |  |  |  | extracted | alkrest |
| comparator_delay | at most 2 | ns | 1.0136 | 1.5024 | 0.81215 | 1.2656 | 1.2556 | extracted | alkrest |
| energy | at most 6 | pJ | 7.3289, missed |  |  |  |  | comparator, line and kit cells extracted | alkrest |
| powerdown_current | at most 2 | uA |  |  | 0.0387 |  |  | comparator, line and kit cells extracted | alkrest |
| wake_up | at most 300 | ns | 243.95 | 246.24 | 243.9 | 245.36 | 245.53 | comparator, line and kit cells extracted | alkrest |
| model_lsb | at most 3 | % | 0.0466 | 0.1978 | 0.145 | 0.3639 | 0.3899 | model against the extracted line and comparator | alkrest |
| logic_bench | at most 0 | checks | 0 |  |  |  |  | model with the RTL | alkrest |
| logic_reset | at most 0 | outputs | 0 |  |  |  |  | model with the RTL | alkrest |
| flow_setup_slack | at least 0 | ns | 0 |  |  |  |  | routed and simulated netlists | alkrest |
| flow_hold_slack | at least 0 | ns | 0.0623 |  |  |  |  | routed and simulated netlists | alkrest |
| flow_violations | at most 0 | violations | 0 |  |  |  |  | routed netlist | alkrest |
| logic_rtl_bench | at most 0 | checks | 0 |  |  |  |  | RTL | alkrest |
| model_codes | at most 0 | codes | 0 | 0 | 0 | 0 | 0 | model with measured parameters | alkrest |
| pd_pulse_restart | at most 300 | ns |  | 260.2 | 249.42 |  |  | comparator, line and kit cells extracted | alkrest |
| pd_pulse_weights | at least 1 | flag |  | 1 | 1 |  |  | comparator, line and kit cells extracted | alkrest |
| pd_pulse_valid_codes | at most 0 | codes |  | 0 | 0 |  |  | comparator, line and kit cells extracted | alkrest |
| comparator_delay | at most 2 | ns | 1.0136 | 1.5024 | 0.81215 | 1.2656 | 1.2556 | extracted | comparator |
| model_lsb | at most 3 | % | 0.0466 | 0.1978 | 0.145 | 0.3639 | 0.3899 | model against the extracted line and comparator | line |
| line_ct_units | at most 36 | units | 33.321 | 32.845 | 33.864 | 33.148 | 33.269 | line and comparator extracted | line |
| line_replica_match | at most 5 | % | 1.2673 |  |  |  |  | line extracted | line |
<!-- end of results table -->

## Curves

Each curve is drawn by tools/datasheet_plots.py (`make datasheet-plots` with SIGNOFF_RUN set to the CI run's build/signoff/alkrest) from the runs named under it.

![Overdrive against count](plot_overdrive.png)

The line's overdrive, the magnitude of CL minus RL 0.2 ns before each decision, against the count at each corner at 50 MHz. Every decision of every judged conversion of the column bench is shown, from the clean-clone CI run on commit 2942a62, which simulates the extractions of the drawn line and of the kit cells. Each corner's points are shifted slightly apart so that all five show. The thin line in each corner's colour is half of that corner's LSB, fitted over its decisions. The grey line is five offset sigmas, 13.9 mV, five times the sigma of the 30 samples of the same run's offset bench at tt. The lowest points, 22.1 mV at sf_cold and 25.1 mV at tt, lie just under half an LSB, and the gap between them and the grey line is what is left for the offset's mean, the comparator's kickback and memory, and the line's settling, which `make margin` adds up at 1.6 V. On the line from its schematics, the same bench with the gear integrator at 100 MHz read smallest overdrives 0.2 to 0.7 mV larger than the sign-off benches' at every corner (Design review runs, "Column at 100 MHz").

![Comparator delay against overdrive](plot_delay.png)

Comparator clock-to-output delay against overdrive on the extraction at tt, ss_cold and ff_hot (`make datasheet-runs` on commit f7683f2, with the comparator before its end dummies moved to VSS). On the kept comparator the same sweep gave no delay at ff_hot with 1 mV, because the comparator's nominal trip point there is -1.25 mV, so the -1 mV input does not flip it. This curve was not drawn again. Below 2 mV at ss_cold the delay passes 2 ns, against the row's 10 mV point.

![Offset histogram](plot_offset.png)

Comparator offset of the 30 fixed-seed mismatch samples at tt on the extraction, from the offset bench of the clean-clone CI run on commit 2942a62.

![Energy against changed activations](plot_energy.png)

Energy of each conversion of the column bench's count sweep at tt, against the number of activations that changed from the conversion before, from the column bench of the clean-clone CI run on commit 2942a62. The sweep takes each count from 0 to 15 once, each with a random row set. The grey line is the mean over the sweep, which the energy row holds to the 6 pJ limit drawn in red, and which misses it.

![Wake-up](plot_wake.png)

Wake-up at tt from the wake bench of the clean-clone CI run on commit 2942a62. PD is released at 0 ns, power-good rises, the logic leaves reset at the second rising edge after it, the first conversion is held invalid, and VALID rises with the right code (9).

![Comparator layout](comparator_layout.png)

The comparator's layout, 17.3 um by 36.0 um, drawn by layout/comparator.py.

![Compute line layout](line_layout.png)

The compute line's layout, 22.9 um by 91.8 um, drawn by layout/line.py: the cells' units in the left column, the replica's in the two middle columns and the DAC's in the right column, with the plate buses beside them and the precharge and DAC drivers below.

## Known limitations

A conversion holds its line on floating capacitors, so keep CLK running while the column is awake. A clock held low for 10 us at ff_hot in the middle of a conversion moved CL minus RL by 0.418 mV, and every code after it was right (Design review runs, "Clock stop with PD low"). A straight-line extrapolation of that drift, an estimate and not a run, reaches half an LSB after about 0.6 ms, so do not stop the clock for more than 60 us with PD low.

The energy a conversion at tt is 7.33 pJ with 20 fF on each of CODE[3:0] and VALID, which misses the 6 pJ limit of the specification, so budget the macro's supply from that figure (73 uW at 50 MHz, one conversion every 100 ns). The logic's kit cells take about 3.8 pJ of it, most of that in the sequencer's flops, which are clocked every cycle, and in the activation latches, which open every conversion. The parts that every conversion needs take about 4.7 pJ on their own, and the logic changes that were tried won back 0.29 pJ (doc/design_notes.md, "Energy with the kit cells extracted"). The comparator's offset sigma over its 30 fixed-seed samples is 2.79 mV, over the 2.75 mV that the design budgets, and the half-LSB margin at 1.6 V on the drawn line still keeps 3.28 mV to spare at sf_cold (`make margin` on commit bafb80d, with the kit's plain cell netlists). signoff/pending lists the energy row and both design targets, and doc/design_notes.md records the attempts.
