Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported only faults that they could show. The table below keeps each finding with its failing case, its severity, the fix that the design carries, and the test or run that covers it. A second reading of the plan and the specification added cases 13 and 14. A review of the first cut and of the amended plan, which ran a clean-clone CI run and a column bench of its own with random weights and activations, added cases 15 to 23. Figures come from the runs named in the last column. Rows 1 to 14 give figures from the schematic with estimated wire loads, taken before the comparator was drawn, except the model and flow figures of rows 4, 9 and 13, which were taken with the comparator's extraction. Rows 15 to 23 say for each figure whether the comparator was simulated from its schematic or its extraction.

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
     - The precharge_settle bench starts CL 15 LSB above and below VREF and measures the time to 0.05 LSB from the start of the precharge pulse. With 36 units on each line it settles at ss_cold in 4.06 ns from above and 1.97 ns from below, and at sf_cold in 3.00 ns and 1.43 ns, against the 10 ns budget (``make review-precharge``). The wake bench starts CL 0.7 V below VREF and meets wake_up at every corner.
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
     - The wake bench measures the power-good delay first, then searches in six short runs for the phase at which power-good just misses the synchroniser's sampling edge, and releases PD there.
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
     - The PD filter holds power-good low for at least two clock periods after any PD pulse.
     - The power_control bench measured the power-good low time after a 0.1 ns PD pulse: 61 ns at ff_hot, 113 ns at ss_cold and at least 54 ns at every corner run (``make review-power``). ``make review-pd-pulses`` drove PD pulses of 0.1, 0.3, 1 and 3 ns through the whole column at ff_hot and ss_cold. Every pulse reset the whole logic, VALID stayed low until the codes were right again, and every weight was kept. VALID returned 336.1 ns after the pulse at ss_cold (340.9 ns in the worst phase) and 295.5 ns at ff_hot, because the stretch of 57 to 100 ns comes before the usual 240 ns of wake-up. That is over the 300 ns wake-up limit if a short pulse counts as a power-down release, and it stays open in signoff/pending. ``make review-clock-stop`` stopped the clock for 10 us with PD low at ff_hot with the line floating. CL minus RL moved 0.087 mV and every code after the restart was right (Design review runs, schematic comparator).
   * - 12
     - Minimum AND-pair PMOS settle 15 rows to 0.1 LSB in 5.2 ns at ss_cold, too slow for 100 MHz.
     - Minor.
     - AND-pair PMOS of 0.84 um.
     - The column bench at 100 MHz returns every count at tt and ss_cold (codes_100mhz row). The smallest decision overdrive at ss_cold and 100 MHz was 17.5 mV against 22.2 mV at 50 MHz. ``make review-plate-settle`` timed one cell with its real plate load: 1.21 ns to 0.05 LSB at ss_cold, 1.08 ns at sf_cold and 0.64 ns at tt, within the 3.5 ns budget at 100 MHz (Design review runs, "Plate settling").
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
     - ``make review-noise`` on the schematic comparator: input-referred noise 0.79 mV rms at tt, 0.62 at ss_cold, 0.98 at ff_hot, 0.69 at sf_cold and 0.88 at fs_hot, with kT/C of 0.11 to 0.15 mV. With the offset sigma of 2.74 mV on the extraction at tt (CI run of f7683f2) and the largest noise at 1.6 V (0.69 mV at sf_cold), five times the root sum of squares is 14.1 mV against the half LSB of 22 mV at 1.6 V. The noise figures are of the schematic comparator before its clock buffers, tail and reset switches were made smaller, and the noise deck was not run on the present comparator.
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
