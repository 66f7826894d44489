Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported only faults that they could show. The table below keeps each finding with its failing case, its severity, the fix that the design carries, and the test or run that covers it. A second reading of the plan and the specification added cases 13 and 14. A review of the first cut and of the amended plan, which ran a clean-clone CI run and a column bench of its own with random weights and activations, added cases 15 to 23. Figures come from the runs named in the last column. Rows 1 to 14 give figures from the schematic with estimated wire loads, taken before the comparator was drawn, except the model and flow figures of rows 4, 9 and 13, which were taken with the comparator's extraction. Rows 15 to 23 say for each figure whether the comparator was simulated from its schematic or its extraction. A review of the drawn comparator, the model and the flow added cases 24 to 30, and a review of the amended plan and of the next two pieces of work added cases 31 to 35. Their figures come from the comparator's extraction with every other block from its schematic, except where a figure names a commit from 546fb36 on, where the compute line is simulated from its extraction too.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 22 42

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - A transmission-gate precharge switch sits in weak inversion at 1.6 V and -40 C, so CL is still 2 to 3 LSB off VREF when the first valid conversion starts.
     - Blocks wake_up and codes_every_corner.
     - A native nfet_03v3_nvt (4 um by 0.5 um) gated from VDDC, with a half-size dummy on each line.
     - The precharge_settle bench starts CL 15 LSB above and below VREF and measures the time to 0.05 LSB from the start of the precharge pulse. With 36 units on each line it settles at ss_cold in 4.06 ns from above and 1.97 ns from below, and at sf_cold in 3.00 ns and 1.43 ns, against the 10 ns budget (``make review-precharge``). On two drawn lines of commit 546fb36 it settles at ss_cold in 4.08 ns from above and 3.01 ns from below, and at sf_cold in 2.96 ns and 2.19 ns (Design review runs, "Precharge settling"). The wake bench starts CL 0.7 V below VREF and meets wake_up at every corner.
   * - 2
     - The line, ten free-running flops and the gated registers put the energy at 6.3 to 7.2 pJ a conversion.
     - Blocks energy.
     - 2.5 um units, a 3-flop Johnson sequencer and the WE capture alone on the free clock, latches for SAR, CODE and VALID, a synchroniser whose clock stops after release.
     - OpenROAD report_power on the synthesised logic at 50 MHz with the RTL bench's activity gives 4.27 pJ a conversion, 1.91 pJ of it on the free clock (``make logic-power``). That is over the plan's 2.80 pJ logic budget. The column bench at tt then measured 5.53 pJ a conversion at the VDD pin, of which 4.11 pJ passed through the VDDC headers and 1.33 pJ through the VDDL headers, under the 6 pJ limit (energy row).
   * - 3
     - A write register opened once a conversion catches 3 of 15 back-to-back writes.
     - Blocks codes_typical and codes_every_corner.
     - WADDR and WDATA are captured on a clock gated by WE, so every cycle with WE high writes one row.
     - The column bench writes all 15 rows on consecutive cycles and meets codes_typical and codes_every_corner. The RTL bench writes back to back and in every sequencer state (logic_rtl_bench row).
   * - 4
     - Inputs captured by latches that close after the edge take the CPU's next vector.
     - Blocks the code rows with a CPU-like bench.
     - ACT and the write port are captured at the edge, and each input passes through a kit delay cell, so hold holds with zero input delay.
     - The column bench changes ACT and the write port 0.3 ns after each edge at every corner. The flow bench times the routed logic and the simulated Yosys netlist with a minimum input delay of zero at the slow and fast Liberty corners with a 5% derate (flow_hold_slack row).
   * - 5
     - Kickback and injection land on CL but not on VREF, so the offset depends on the bench's source impedance.
     - Costs the five-sigma cover.
     - The replica line RL, precharged by a copy of the switch and released on the same edge, is the comparator's second input.
     - The comparator_offset bench with 30 samples gave a mean of -0.27 mV with 50 ohm and 5 kohm VREF impedance at ss_cold (sigma 2.51 and 2.47 mV), and -0.37 and -0.32 mV at ff_hot (sigma 2.28 and 2.27 mV). The mean does not move with the impedance.
   * - 6
     - With the comparator, switch and wiring, half an LSB is 23.5 mV at 1.6 V, and the plan spent 24.7 mV of it.
     - Costs the five-sigma cover.
     - Ct of 36 Cu or less, and an offset design of 2.5 mV.
     - Offset sigma is 2.29 mV at tt (offset_sigma row). The column bench prints the smallest line overdrive seen just before a decision (decision_margin_mv): 22.0 mV at sf_cold and 22.2 mV at ss_cold, close to the ideal half LSB.
   * - 7
     - Cells with 0.42 um pfet_01v8 pull-ups leak 1.1 to 5.5 uA at ff_hot.
     - Blocks powerdown_current.
     - pfet_01v8_hvt pull-ups.
     - The cell_leakage bench at ff_hot gave 0.355 nA for each stored value (``make review-leakage``). The powerdown bench meets powerdown_current at ff_hot with every weight kept.
   * - 8
     - Releasing PD just after an edge reads the worst case only when the power-good delay is a multiple of the period.
     - The row could pass a failing part.
     - The wake bench measures the power-good delay first, then searches in four short runs, within the first eighth of the clock period, for the phase at which power-good just misses the synchroniser's sampling edge, and releases PD there.
     - The search found that the synchroniser samples 0.8 to 0.9 ns after the edge at the clock pin at ss_cold, where a release aimed 0.5 ns after the pin's edge had read 20 ns short. ``make review-wake-phases`` at ss_cold read 245.761 ns in the worst phase, 235.761 ns half a period later and 226.762 ns just before the sampling edge, 10.000 ns and 18.999 ns less against 10 ns and 19 ns expected (Design review runs, "Wake-up at both release phases", schematic comparator).
   * - 9
     - A model bench without the comparator's load reads an LSB 4 to 5.5% high.
     - Blocks model_lsb.
     - The model bench loads CL with the comparator held in reset, the switch and the wire.
     - The model bench's line deck (bench/model_line.sp) holds the 15 cells, their activation drivers, the DAC, the precharge switch, the comparator's extraction held in reset and the 30 fF wire, and reads CL half a period after each count step. The model bench of the CI run of f7683f2 read lsb_error_pct of 0.14% at tt and 0.38% at ff_hot, the worst of the five corners. The same deck at tt without the comparator read a step of 54.345 mV, 2.76% above the model's, in a run made once by hand and not kept as a bench.
   * - 10
     - Ten whole-column runs and faults on column rows take CI to 34 to 50 minutes.
     - Costs CI time.
     - The 100 MHz row runs at tt and ss_cold only, no fault names a column row, and the column bench prints its CPU time.
     - The column bench at ss_cold took 10.8 CPU minutes, against a budget of 12, in a whole run of ``.ci/run`` from a clean clone that took 22 minutes on 8 cores, of which the benches took 19.3 and the planted fault 2.0. The slowest column run, at sf_cold, took 12.2, over the budget that the plan sets for ss_cold. An earlier clean-clone run of the same bench gave 9.9 and 11.8. The design notes keep an earlier run of the same bench that took 14.4 minutes while eight runs shared the machine, and the changes that brought it down.
   * - 11
     - A 0.2 to 0.4 ns PD pulse resets part of the logic.
     - Minor.
     - The power control holds power-good low after any PD pulse for at least 2 ns, five times the 0.42 ns minimum reset pulse of the kit's flops at ss_cold, and at most 55 ns (case 26). The datasheet states that a write cut by PD leaves its row undefined and gives the longest clock pause allowed with PD low.
     - The power_control bench times power-good low after PD pulses of 0.1, 0.3, 1 and 3 ns: 8.1 ns at the fast corner at 1.95 V and -40 C to 18.5 ns at ss_cold over every corner and crossing (``make crossings``). The PD pulse rows of signoff/alkrest.toml run the whole column through a 0.1 ns pulse at ss_cold and ff_hot (case 26). ``make review-pd-pulses`` and ``make review-clock-stop`` are recorded in Design review runs.
   * - 12
     - Minimum AND-pair PMOS settle 15 rows to 0.1 LSB in 5.2 ns at ss_cold, too slow for 100 MHz.
     - Minor.
     - AND-pair PMOS of 0.84 um.
     - The column bench at 100 MHz returns every count at tt and ss_cold (codes_100mhz row). The smallest decision overdrive at ss_cold and 100 MHz was 17.5 mV against 22.2 mV at 50 MHz. ``make review-plate-settle`` timed one cell with its real plate load: 1.21 ns to 0.05 LSB at ss_cold, 1.08 ns at sf_cold and 0.64 ns at tt, within the 3.5 ns budget at 100 MHz, and on the drawn line of commit 546fb36 0.99 ns at ss_cold, 0.92 ns at sf_cold and 0.48 ns at tt (Design review runs, "Plate settling"). ``make review-100mhz`` ran the whole column at 100 MHz at sf_cold, ff_hot and fs_hot, where every count came out right with 22.2 to 25.5 mV of smallest overdrive. Its runs of the same deck with the gear integrator time the whole line with all 15 rows. At ss_cold the plates settle to 0.05 LSB 2.55 ns after they first move, within the 3.5 ns budget, and the line has settled 3.65 ns after the clock edge, 1.15 ns before its overdrive is read (Design review runs, "Column at 100 MHz"). On the drawn line of commit bafb80d the same runs read 2.70 ns at ss_cold and 3.03 ns at sf_cold, the slowest, and the line settled at least 1.08 ns before its overdrive is read.
   * - 13
     - The model_lsb row can pass while the SystemVerilog model divides by the 30.5 drawn units instead of Ct, because the bench computes the LSB from its own equation.
     - Would hide a wrong model.
     - The model bench runs model/alkrest_column.sv in Icarus with the extracted Cu and Ct, reads the line step from the model itself, and compares that step with the transistors.
     - tests/test_model.py runs model/alkrest_column.sv in Icarus with Ct set to 30.5 drawn units of the tt Cu and compares its step with the tt transistor step typed into the test. It reads 11.5% high and fails the 3% row. The model bench's own Ct is 34.1 units at tt, not the 36 of the budget, so the drawn-unit model reads 11.5% high here rather than 18%.
   * - 14
     - Writes made just after PD release are dropped while the logic is still in reset, and nothing tells the CPU.
     - Field failure.
     - The logic ignores every write from reset until VALID first rises after release, and the port table says so.
     - The RTL bench presents writes during reset and the held-invalid conversion and checks that none lands, then writes every row (logic_rtl_bench row, met).
   * - 15
     - The column bench changed one activation a conversion and read 5.53 pJ. Random weights and activations give 5.8 pJ on average and single conversions of 6.3 to 6.4 pJ, because the logic took 4.3 pJ.
     - Costs margin, and with the extracted comparator blocks energy.
     - The energy figure is the mean over a sweep of the counts 0 to 15, each from a random row set, with VREF's share counted and the largest conversion printed. The logic was reworked for energy (design notes, "Energy on random row sets"), and the comparator's wiring, reset switches, tail and clock buffers were cut (design notes, "Comparator energy on the extraction" and "Comparator energy, fourth attempt").
     - The column bench at tt with the comparator's extraction, in the clean-clone CI run of f7683f2: 6.0015 pJ a conversion over the sweep (largest conversion 6.58 pJ), of which 4.71 pJ passed through the VDDC headers, 1.16 pJ through the VDDL headers and 0.0004 pJ came from VREF. That misses the 6 pJ limit by 0.0015 pJ, and the energy row stands in signoff/pending with this figure. The logic and the comparator took four recorded attempts each, and the comparator changes that went under 6 pJ returned wrong codes at sf_cold or moved the offset samples past the 3 mV stretch row, so they were taken back (design notes). Not fixed.
   * - 16
     - Every row written to one and counts built by adding rows in order, so an AND pair that passes ACT alone, or a cell that cannot be written from zero to one, would pass.
     - Could pass a failing part.
     - The column bench writes every row to zero and converts with every row active, writes every row to one and sweeps the counts in a shuffled order from random row sets (seed 1515), then writes zeros into seven rows and converts two complementary halves of a random split. The schedule is alkrest/schedule.py.
     - The column bench at every corner (codes_typical, codes_every_corner, codes_100mhz). At tt the run returned every count right with VALID right, with the comparator's extraction. In the CI run of f7683f2 the column returned every count right at all five corners, and at tt and ss_cold at 100 MHz. An earlier run, of the comparator without its p and q reset switches, returned ten wrong codes at sf_cold (design notes).
   * - 17
     - CMP drove four latch inputs and 6 fF of wire in the column while CMPB drove nothing, and the benches loaded each output with one latch and 10 fF.
     - Minor.
     - CMPB drives a dummy of three dlxtp_1 and one dlrtp_1 inputs and 6 fF in the column, and the offset, delay and noise benches load both outputs in the same way, so the RS latch sees equal loads everywhere and the benches see the column's load. Without the dummy the column saved 0.06 pJ a conversion at tt, which was not worth unequal delays.
     - The delay bench with the column's loads, ``signoff run signoff/comparator.toml`` on the extraction in the CI run of f7683f2: 1.08 ns at tt, 1.59 ns at ss_cold, 0.87 ns at ff_hot, 1.30 ns at sf_cold and 1.36 ns at fs_hot, against 2 ns. The schematic with the earlier estimated wire loads read 0.76 ns at ss_cold.
   * - 18
     - The half-LSB margin was judged against five offset sigmas alone, with no noise estimate.
     - Minor.
     - bench/comparator_noise.sp holds x and y at the supply, the state at the start of integration, runs .noise with the sparse solver, and integrates the input-referred spectrum from 1 kHz up, weighted by the sinc squared response of the integration window that a transient of the same deck measures. The line's kT/C takes 36 units of 14.0 fF on each line. Both are estimates from .noise and a formula, not from a transient with noise.
     - ``make review-noise`` on the extraction of the kept comparator, an estimate from .noise and not a transient: input-referred noise 0.54 mV rms at tt, 0.41 at ss_cold, 0.67 at ff_hot, 0.46 at sf_cold and 0.61 at fs_hot, with the line's kT/C of 0.11 to 0.15 mV, 0.43 to 0.68 mV in all. The earlier schematic comparator read 0.62 to 0.98 mV. Five times the largest, 3.4 mV, would add in quadrature to the 14.5 mV of five offset sigmas at sf_cold as about 0.4 mV, which the margin table's 2.66 mV of spare covers.
   * - 19
     - End dummies of the input pair with a gate on VSS are devices that the schematic lacks, so LVS fails.
     - Blocks the comparator's LVS.
     - Each dummy has its gate and both diffusions on the drain it abuts, so it is dropped as shorted. The enable inverter, clock NOR and buffers sit on the axis, uncopied.
     - ``signoff run signoff/comparator.toml``: lvs matches 41 devices and 8 ports, drc is clean in Magic and KLayout. ``signoff extract`` and tools/extracted_caps.py give x 7.01 fF against y 6.94 fF (1.02%), p 7.01 fF against q 7.09 fF (1.16%), and INP 3.90 fF against INN 3.86 fF, 98.5 fF of wiring in all. The offset bench's mean on the extraction is -1.28 mV over 30 samples (sigma 2.74 mV, the CI run of f7683f2), against -0.38 mV on the schematic with its estimated wire loads. The earlier drawing, before the fourth energy attempt, read -0.97 mV and 2.28 mV, and 0.55 mV with mismatch off.
   * - 20
     - With the layout key set, a fault that edits only circuit/comparator.spice changes nothing that is simulated.
     - Blocks the faults check.
     - The minimum-length input pair fault patches layout/comparator.py as well, and its entry rebuilds the layout (build = "make layout"). The offset bench's ramp now reaches 80 mV each way, so every sample of the faulty comparator flips inside it.
     - The faults check of ``signoff run signoff/alkrest.toml``. On a copy of the tree with the patch applied, ``signoff sim signoff/alkrest.toml comparator_offset --corner tt`` read a sigma of 29.9 mV over all 30 samples, against the 5 mV limit. That copy was of a layout without the p and q reset switches, which was taken back. After the fourth energy attempt the patch was written again against the new tail, and the same command on a patched copy read 31.6 mV. The faults check of the CI run of f7683f2 caught the fault.
   * - 21
     - A schedule with every count, every row written both ways and random energy needs about 175 cycles, 15 to 17 CPU minutes a column run on a loaded machine.
     - Costs CPU time.
     - The schedule fits 165 cycles at 50 MHz, because write blocks follow a vector by three cycles only and each vector is held for exactly one conversion.
     - The column bench prints its CPU time. In the clean-clone CI run of dc4244b, which took 15.4 minutes, the column run took 7.0 CPU minutes at ss_cold and 9.1 at sf_cold. In that of f7683f2, which added the model, logic and flow benches and two faults and took 21.1 minutes, it took 5.6 at ss_cold and 7.5 at sf_cold.
   * - 22
     - The stock flow could time a netlist that no bench simulates, and a zero minimum delay on PG or CMP makes false checks.
     - Blocks the flow rows' meaning.
     - Hand-placed cells dont_touch, PG false-pathed, CMP's arrival from the comparator's delays, and the netlist that is simulated is the one timed. The flow starts from the Yosys netlist that the column simulates (SYNTH_NETLIST_FILES), and flow/flow.sh also times that netlist itself in OpenSTA with the same constraints, so the flow bench prints the worse slack of the routed and the simulated netlist.
     - The flow bench (``make flow``, flow_setup_slack, flow_hold_slack and flow_violations rows). In a first run the simulated netlist missed setup by 0.11 ns at ss_n40C_1v60 on the activation plates, which the routed netlist met only through a buffer that the flow had added, so the half_low inverter became a clkinv_2 (design notes, "Plate outputs late in the simulated netlist"). The flow bench of the CI run of f7683f2 then read a setup slack of 0 ns (a decision latch borrowing time from CMP, with 0.13 ns on the worst path that borrows nothing), a hold slack of 0.065 ns and no routing violation. The routed logic's report_power at 50 MHz with the RTL bench's activity is 4.34 pJ a conversion (``make flow-power``), against 3.58 pJ for the simulated netlist without wire parasitics (``make logic-power``), beside the column's 6.0015 pJ at tt.
   * - 23
     - A model bench that takes Ct from the measured step compares an equation with itself, and a model that divides by the 30.5 drawn units is never run.
     - Costs the coverage of the model row.
     - The model bench runs the model in Icarus and reads its step, with Ct measured without the count step.
     - The model bench measures Ct from the line's response to a 5 um square cap_mim_m3_1 stepped onto CL (bench/model_probe.sp) and Cu from a DAC unit's charge (bench/model_charge.sp), runs the model in Icarus and reads the step from the model's own line at the first decision of real conversions. The yield record takes its offset sigma from the offset bench's 30 samples at each corner (Model runs, "Right-code yield"). The model_lsb row at every corner, and the planted fault that types the bitcell's unit 2.25 um long, which read 10.3% at tt on a patched copy before the fourth energy attempt and which the faults check of the CI run of f7683f2 caught.
   * - 24
     - The drawn comparator takes 522 fJ an evaluation when its decision flips and 427 fJ when it repeats, and the column reads 6.0015 pJ against the 6 pJ limit.
     - Blocks energy.
     - The delay bench prints the energy an evaluation over two flipping and two repeating decisions. The pair's end dummies have their gate and outer diffusion on VSS, which takes their gates off p and q and ends the second count of p's and q's diffusion by ext2spice, and the schematic lists them. Energy an evaluation fell from 480.4 fJ to 434.0 fJ at tt. Three further steps reached 385.1, 359.9 and 345.7 fJ, but each raised the offset sigma over its 2.75 mV budget (Design notes, "Comparator energy against its offset"), so they were taken back.
     - The energy row of ``signoff run signoff/alkrest.toml`` in the clean-clone CI run of 4f42fe5 read 5.8025 pJ at tt, with VDDC 4.51 pJ and VDDL 1.17 pJ. The 5.4 pJ target of the plan is missed after three recorded attempts, and the best attempt that kept the offset budget is the one kept. comparator_delay read 1.49 ns at ss_cold in the same run, and the offset sigma 2.79 mV at tt.
   * - 25
     - A clock buffer 25% narrower, or p and q without reset switches, returned eleven codes one below their count at sf_cold with 21 mV of overdrive.
     - Blocks codes_every_corner for any small change.
     - The cause was the column bench's time step, not the comparator. The solver took steps of 0.1 to 0.2 ns across each regeneration, and the trip point at sf_cold moves by 5 mV between 25 ps and 150 ps steps. The column, wake and offset decks now put a breakpoint every 100 ps from 0.2 to 1.5 ns after each falling edge. The comparator_memory bench puts the line's cells, DAC, precharge and replica on the inputs, gives the comparator the column's clock edge and load, and bisects the trip point after a high and after a low decision at 25 ps steps. It showed that CL's units return through their plate drivers while RL's capacitor sat on VSS, which put the trip on the lines 4 to 5 mV above the trip with stiff inputs. RL's capacitor now returns through an NMOS held on.
     - With the narrow buffer and the new steps the column returned every code at sf_cold at 50 and 100 MHz (Design notes, "Decisions at sf_cold and the solver's time step"). ``make clock-variants`` ran the column at sf_cold with each of the comparator's clock-path devices 25% narrower and 25% wider: every one of the 30 variants and the unchanged extraction returned every code, with 20.7 mV of smallest overdrive (Design review runs, "Clock-path variants at sf_cold"). The memory term and the margin table are in case 32.
   * - 26
     - After a 0.1 to 3 ns PD pulse power-good stays low for the RC stretch of 54 to 113 ns, and VALID returns 340.9 ns after the pulse at ss_cold.
     - Blocks wake_up for a PD glitch.
     - The timer capacitor is 5 um by 5 um instead of 15 um by 15 um, so power-good stays low 8.1 to 18.5 ns over every corner and crossing, against the 2 ns and 55 ns bounds.
     - The rows pd_pulse_restart, pd_pulse_weights and pd_pulse_valid_codes at ss_cold and ff_hot. The PD pulse bench finds the release phase at which power-good just misses the synchroniser's sampling edge in short runs, then pulses PD after a valid code and checks the weights and every code. The clean-clone CI run of 4f42fe5 read a restart of 259.9 ns at ss_cold and 249.4 ns at ff_hot, every weight kept and no wrong code with VALID high. ``make crossings`` records the restart at every crossing (Crossings).
   * - 27
     - model_lsb reads the line's level at the first decision, which the model's offset and delay do not touch, so a model with a 15 ns delay passed.
     - A broken offset or delay path in the model would pass.
     - Row model_codes counts the model's wrong codes over the counts 0 to 15 at every corner, and allows none. The offset deck searches in 1 mV steps and then in 0.1 mV steps across the flip.
     - The model bench with the model's delay set to 15 ns in a temporary edit read model_code_errors = 15 at tt while model_lsb passed at 0.1446% (Design notes). The row model_codes met at every corner in the clean-clone CI run.
   * - 28
     - The logic bench and the reset test ran the model on typed defaults (Ct 500 fF, no offset, 1 ns delay) that no corner has.
     - The logic was checked around a model that no run made.
     - Both benches run every combination of the brackets delay 0.4 and 2 ns, offset -14 and +14 mV and Ct 364 and 618 fF, each stated as a bracket with its reason in the bench.
     - logic_bench and logic_reset rows: 248528 checks with no failure and no unknown output over the eight brackets, in about 15 s of wall time. The planted write_seen fault fails 8456 of them.
   * - 29
     - With the PD reset of released_late removed, both logic benches passed, so a reset slip in the release path passes CI.
     - A reset slip would pass.
     - The logic bench checks PRE after every release through the high half of the first cycle 0, including after 18 short PD pulses in both clock halves.
     - With that reset removed from a temporary copy of the RTL, the logic bench read 624 failures, two at each of the 39 releases after the first in each bracket (Design notes).
   * - 30
     - The crossings, the review runs and the noise deck were run on the earlier schematic comparator.
     - The recorded margins were of another circuit.
     - The crossing and review targets no longer pass ``--schematic``, so they simulate the comparator's extraction.
     - doc/crossings.md and doc/review_runs.md were written again from runs on the extraction of the kept comparator: every crossing met its limits (Crossings), every review run returned its codes and kept its weights (Design review runs), and the noise deck's figures are in case 18.
   * - 31
     - An offset bracket of five sigmas at the 5 mV limit, 25 mV, breaks a correct logic bench at the largest Ct.
     - A met row would go red.
     - The offset bracket is plus and minus 14 mV, the mean and five sigmas at the plan's 2.5 mV.
     - In a copy of the logic bench a 25 mV bracket read 36906 failures, all at 618 fF. The committed bench uses 14 mV (case 28).
   * - 32
     - An offset sigma of 3 mV uses up the half-LSB margin, and no row would see it.
     - The five-sigma cover could lapse silently.
     - ``make margin`` prints the margin at ss_cold and sf_cold from measured terms: half the model bench's transistor LSB at 1.6 V, five sigmas and the mean of 30 offset samples at that corner, the kickback as the comparator_memory bench's trip point on the lines less the offset's mean, the release injection from the same bench, 0.05 LSB of plate settling once the plate_settle bench settles within its 7 ns, and the memory as the trip point's shift between a high and a low previous decision.
     - ``make margin`` on the kept comparator and the drawn line of commit bafb80d, all terms in mV:

       ======== ======== ======= ==== ======== ========= ======== ====== =====
       Corner   Half LSB 5 sigma Mean Kickback Injection Settling Memory Spare
       ======== ======== ======= ==== ======== ========= ======== ====== =====
       ss_cold  24.31    13.64   1.48 1.27     0.12      2.43     0.00   5.37
       sf_cold  24.05    14.48   2.03 1.67     0.18      2.40     0.00   3.28
       ======== ======== ======= ==== ======== ========= ======== ====== =====

       Both corners keep the 2 mV that the plan asks to spare. The half LSB comes from the model bench on the extracted line, whose Ct is 32.8 units at ss_cold and 33.1 at sf_cold, less than the line from its schematics held there, so the half LSB grew by 0.39 and 0.49 mV. The offset sigma is 2.73 mV at ss_cold and 2.90 mV at sf_cold over 30 samples each. The comparator_memory bench now holds the extracted line, and its trip point on the lines is -0.21 mV at ss_cold and -0.36 mV at sf_cold after either previous decision, so the memory term is under 0.001 mV against its 2 mV budget. On the comparator as it stood and the line from its schematics the table read 5.08 mV to spare at ss_cold and 2.66 mV at sf_cold, and before RL's capacitor returned through an NMOS a kickback of 6.35 mV left -1.07 mV at sf_cold. The offset_sigma row in the clean-clone CI run of bafb80d read an offset sigma of 2.79 mV over its 30 samples at tt, over the 2.75 mV budget, while the comparator's mismatch is that of the comparator as it stood, which read 2.74 and 2.96 mV on two seed sets (case 24). The 2.91 mV that Design notes, "Comparator energy against its offset", gives for the kept comparator at the same seeds is that of the offset deck before de48efd put breakpoints across each decision, and the notes give both runs.
   * - 33
     - A drawn line of 33 units in one column could raise Ct past its 36 unit budget with no row to notice.
     - The margin table would lose its spare.
     - Row line_ct_units of the project's own holds the model bench's Ct to 36 units or less at every corner on the drawn line, whose units sit in a two-dimensional array with the end dummies' top plates off CL.
     - Row line_ct_units of signoff/line.toml holds the model bench's Ct to 36 units at every corner on the line's extraction. In the clean-clone CI run of bafb80d it read 32.84 units at ss_cold to 33.86 units at ff_hot, against 33.4 to 34.8 units with the line from its schematics. The units sit in an array of four columns and 18 rows, so each of CL's two metal 4 spines runs over 15 or 16 units (README, "Compute line layout"). The extraction gives CL 45.0 fF of wiring, of which 23.7 fF is the fringe from CL to its own units' plates, which the model bench counts in Cu, and 21.3 fF goes to VSS, RL and other nets, under the plan's 30 fF. The dummy units' top plates are tied to their own plates on VSS. The margin table of case 32, recomputed on the extraction, keeps 5.37 mV at ss_cold and 3.28 mV at sf_cold.
   * - 34
     - CL's 30 fF wire estimate in circuit/alkrest.spice and the model decks would be counted twice once the line's extraction carries it.
     - Costs margin and hides the replica's mismatch.
     - Those estimates went with the blocks' own once the line was drawn, and row line_replica_match holds CL and RL within 5% on the extraction.
     - CL's 30 fF in circuit/alkrest.spice and the model decks went with the blocks' own estimates, and the replica is now 30 units and a half unit in the same array, with RL's spines drawn as copies of CL's. ``signoff extract signoff/line.toml line`` and tools/line_extraction.py on commit bafb80d give CL 473.4 fF and RL 479.4 fF with their units, 1.27% apart, and row line_replica_match of signoff/line.toml, which holds them within 5%, read the same 1.27% in the clean-clone CI run. CL's and RL's spines also couple 5.6 fF to each other. The comparator_memory bench on the extracted lines puts the kickback term of case 32 at 1.27 mV at ss_cold and 1.67 mV at sf_cold, against 1.20 and 1.85 mV with the line from its schematics.
   * - 35
     - The last clean-clone run took 21 to 29 minutes, and the PD pulse rows and the drawn line add runs.
     - A CI run past its limit does not land.
     - ``make test`` starts the configurations side by side and prints each one's wall time. The bitcell fault stays on model_lsb, the offset fault on offset_sigma and the logic fault on logic_bench.
     - The clean-clone run of ``.ci/run`` on 4f42fe5 took 1927 s (32.1 minutes) and ended SIGNOFF PASS for both configurations. signoff/alkrest.toml took 1913 s, 1471 s of it in its rows and 441 s in its three faults, and signoff/comparator.toml 70 s beside it. For its first 18 minutes that run shared the machine with up to eight simulations of the clock-variant, crossing and review runs. A second clean-clone run, on f06663a, which changes only documents and the pending list's wording, had the machine to itself and took 1668 s (27.8 minutes), with signoff/alkrest.toml taking 1656 s and signoff/comparator.toml 60 s, both SIGNOFF PASS. The CPU minutes of those two runs were not measured. The clean-clone run on dddf7be, whose .ci/run builds the shared steps and then runs ``make`` beside ``make test`` and counts its own CPU time, had the machine to itself and took 1784 s (29.7 minutes), 16 s under the limit, and 161.2 CPU minutes. signoff/alkrest.toml took 1750 s, 1179 s in its rows and 570 s in its faults, and signoff/comparator.toml 83 s, both SIGNOFF PASS. The rows wait longest on the column at sf_cold (722 s), and the faults on the offset fault, whose 30 samples signoff runs two at a time while the other two faults end after 135 s. The clean-clone run on bafb80d, with the drawn line and its configuration, had the machine to itself and took 1685 s (28.1 minutes) and 176.7 CPU minutes. signoff/alkrest.toml took 1654 s, 1320 s in its rows and 333 s in its two faults, signoff/line.toml 239 s beside it and signoff/comparator.toml 93 s, all three SIGNOFF PASS. The bitcell fault moved to signoff/line.toml, because signoff divides a configuration's cores among its faults, and with two faults left the offset fault's 30 samples run four at a time. signoff/line.toml alone on the same clone took 113 s, under its 3 minutes. A second clean-clone run, on 0713f4d, whose changes after bafb80d are documents, pictures and the datasheet table's script, took 1752 s (29.2 minutes) and 185.6 CPU minutes with the same verdicts. A third, on 558d2d8, which only shares a helper in the column and extraction scripts, also had the machine to itself and ended with the same verdicts, but took 1829 s (30.5 minutes), 29 s over the 30 minutes that CI allows, and 190.5 CPU minutes. Its rows took 1465 s against 1320 s in the first run. The column runs on the extracted line leave CI no time to spare, and the wall time is not yet within its limit on every run.
   * - 36
     - Benches simulated the kit's plain cell netlists, without junctions or cell wiring.
     - Energy read 1.6 pJ low.
     - Every kit cell simulates its extraction (bench/kit_cells.toml).
     - Column at tt reads 7.33 pJ against 6 pJ, missed, in signoff/pending.
   * - 37
     - Documents said any PD pulse resets the logic, and named no clock edge for the delay or output load for the energy.
     - Misleads a user.
     - Each statement names its condition.
     - README and datasheet text only.
