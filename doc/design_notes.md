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

The activation latches and the write flops close a clock-gate delay after the sampling edge, while a CPU's flops change the inputs right after that edge. A timing run with propagated clocks and zero input delay missed hold by 0.10 ns (fast), 0.15 ns (typical) and 0.28 ns (slow). Each of the 21 data inputs now passes through a kit delay cell (dlygate4sd3) before it reaches a latch or a flop.

## Rail shares larger than the supply's energy

The first VDDC and VDDL shares, integrated from the headers' drain currents, added up to more than the energy drawn at the VDD pin. The kit's device current reads as a magnitude, so when VDD drooped through the bench's 1 ohm supply and the VDDL decoupling capacitor drove current back through its headers, that reverse current was counted as forward. A one-header bench with a drooping supply showed the same error. The column bench now signs each header sum with the voltage across the headers, which matched the load's charge to five digits in that bench.

## Comparator hysteresis from the RS latch load

In the first comparator the RS latch's driver and keeper gates sat directly on the StrongArm's latch nodes. Their load depended on the last decision, which gave 2.75 mV of hysteresis each way between rising and falling input ramps without mismatch. The latch nodes now drive small inverters only, which return low at every reset, and those inverters drive the RS latch. The rising and falling ramps then agree within the offset bench's 0.25 mV step, and the delay at ss_cold grew by about 0.06 ns.

## Offset bench range

A ramp of 30 mV each way left some samples of a badly matched comparator outside the range, and a sample that never flips prints no figure, which the sign-off counts as a failed run rather than a large offset. The ramp now spans 40 mV each way in 0.5 mV steps, which gave the same figures on the design.

## Power-down pulse timer spread

The first PD pulse timer charged a MIM through a long-channel hvt PMOS. Its current spread 3.6 to 1 over the corners and supply, and it held power-good low for only 38.5 ns at the fast process, 1.95 V and -40 C, short of two clock periods. A low-threshold device was no better. The timer is now a poly resistor and MIM time constant, which spreads about 1.6 to 1, sized for at least 54 ns at that crossing.

## Rail detector trip point

A plain inverter sensing VDDC cannot trip at 80% of VDD at 1.6 V and -40 C, because the sense PMOS threshold there is 0.55 to 0.8 V. The detector uses a low-threshold sense PMOS against a long NMOS and trips at 57 to 77% of VDD over the corners. Stage 2 turns on with a ramped gate, which limits the inrush that the earlier trip would otherwise allow.

## Power-good delay at ss_cold

With 20 um of stage 1 header on VDDC, the power-good delay in the power control bench was 30 ns at ss_cold, most of the 40 ns budget. Stage 1 was widened to 30 um, which brought it to 20 ns with the VDD droop still 19 mV or less.

## Wake bench released at the wrong phase

The first wake bench released PD so that power-good rose 0.5 ns after the clock edge at the CLK pin. At ss_cold and sf_cold the synchroniser samples later than that, behind its clock gate, so power-good still made the first sampling edge and the bench read a wake time 20 ns short of the worst case. The bench now searches in six short runs for the phase at which power-good just misses the sampling edge, and makes its full run there.

## Column run time on a loaded machine

The column run at ss_cold took 7.8 CPU minutes in one clean-clone run of `.ci/run` and 14.4 in a later one of the same commit, where eight runs shared the machine, against a budget of 12. In a 60-cycle profile of that run, three quarters of the analysis time went into evaluating transistor models, at about five Newton iterations a time point, and three quarters of the column's 1700 transistors are the logic's. Tolerance and iteration-limit options changed the iteration count by less than 5%. A clock drawn as a smooth function of time, with no breakpoints, halved the time points but let the step straddle clock edges, and the run returned 15 wrong codes. The bench keeps the pulse clock, takes a print step of 2 ns and turns on device bypass. In `signoff sim signoff/alkrest.toml column --corner ss_cold` the run then took 6.9 CPU minutes instead of 9.4, with the same codes, the energy within 0.1% and the smallest decision overdrive within 0.2 mV.
