Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported only faults that they could show. The table below keeps each finding with its failing case, its severity, the fix that the design carries, and the test or run that covers it. A second reading of the plan and the specification added the last two cases. Figures come from the runs named in the last column. Every transistor figure here is from the schematic with estimated wire loads, since no block is drawn yet.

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
     - The column bench changes ACT and the write port 0.3 ns after each edge at every corner. The flow's hold row (flow_hold_slack) is not built yet and is listed in signoff/pending.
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
     - The search found that the synchroniser samples 0.8 to 0.9 ns after the edge at the clock pin at ss_cold, where a release aimed 0.5 ns after the pin's edge had read 20 ns short. The comparison of both phases at ss_cold as a separate record has not been run.
   * - 9
     - A model bench without the comparator's load reads an LSB 4 to 5.5% high.
     - Blocks model_lsb.
     - The model bench loads CL with the comparator held in reset, the switch and the wire.
     - Not built yet. The model and its bench are listed in signoff/pending.
   * - 10
     - Ten whole-column runs and faults on column rows take CI to 34 to 50 minutes.
     - Costs CI time.
     - The 100 MHz row runs at tt and ss_cold only, no fault names a column row, and the column bench prints its CPU time.
     - The column bench at ss_cold took 10.8 CPU minutes, against a budget of 12, in a whole run of ``.ci/run`` from a clean clone that took 22 minutes on 8 cores, of which the benches took 19.3 and the planted fault 2.0. The slowest column run, at sf_cold, took 12.2, over the budget that the plan sets for ss_cold. An earlier clean-clone run of the same bench gave 9.9 and 11.8. The design notes keep an earlier run of the same bench that took 14.4 minutes while eight runs shared the machine, and the changes that brought it down.
   * - 11
     - A 0.2 to 0.4 ns PD pulse resets part of the logic.
     - Minor.
     - The PD filter holds power-good low for at least two clock periods after any PD pulse.
     - The power_control bench measured the power-good low time after a 0.1 ns PD pulse: 61 ns at ff_hot, 113 ns at ss_cold and at least 54 ns at every corner run (``make review-power``). The wake bench with PD pulses of 0.1, 0.3, 1 and 3 ns and the long clock stop at ff_hot have not been run and are listed in signoff/pending.
   * - 12
     - Minimum AND-pair PMOS settle 15 rows to 0.1 LSB in 5.2 ns at ss_cold, too slow for 100 MHz.
     - Minor.
     - AND-pair PMOS of 0.84 um.
     - The column bench at 100 MHz returns every count at tt and ss_cold (codes_100mhz row). The smallest decision overdrive at ss_cold and 100 MHz was 17.5 mV against 22.2 mV at 50 MHz. The one-cell settling run has not been made.
   * - 13
     - The model_lsb row can pass while the SystemVerilog model divides by the 30.5 drawn units instead of Ct, because the bench computes the LSB from its own equation.
     - Would hide a wrong model.
     - The model bench runs model/alkrest_column.sv in Icarus with the extracted Cu and Ct, reads the line step from the model itself, and compares that step with the transistors.
     - Not built yet. The rule stands in the model bench's entry in signoff/pending.
   * - 14
     - Writes made just after PD release are dropped while the logic is still in reset, and nothing tells the CPU.
     - Field failure.
     - The logic ignores every write from reset until VALID first rises after release, and the port table says so.
     - The RTL bench presents writes during reset and the held-invalid conversion and checks that none lands, then writes every row (logic_rtl_bench row, met).
