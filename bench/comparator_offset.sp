* Alkrest comparator offset

.include ../circuit/comparator.spice

.param period={1000n/fclk_mhz}
.param rvref=50
.param outer=80m
.param inner=20m
.param coarse=6m
.param fine=0.5m
.param edge=100p
.param first_evaluation={1n+period/2}
.param fine_start={first_evaluation+(outer-inner)/coarse*period}
.param fine_end={fine_start+2*inner/fine*period}
.param ramp_end={fine_end+(outer-inner)/coarse*period}

* Supply
Vsupply vddc 0 {vdd}

* Clock and enable
Vclock clock_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Rclock clock_source clk 1k
Venable enable_source 0 {vdd}
Renable enable_source en 1k

* Differential ramp about VREF
* Move the difference by 6 mV a period beyond 20 mV and by 0.5 mV a period inside, so a badly
* matched sample still flips inside 80 mV while the design's samples, all inside 20 mV, get the fine
* step.
Vplus plus_source 0 pwl(0 {vref-outer/2} {first_evaluation} {vref-outer/2} {fine_start} {vref-inner/2} {fine_end} {vref+inner/2} {ramp_end} {vref+outer/2})
Vminus minus_source 0 pwl(0 {vref+outer/2} {first_evaluation} {vref+outer/2} {fine_start} {vref+inner/2} {fine_end} {vref-inner/2} {ramp_end} {vref-outer/2})
Rplus plus_source cl {rvref}
Rminus minus_source rl {rvref}

* Line loads, 36 units each
* Draw each line as one 15.75 um square MIM, which has the modelled area of 36 units.
Xline_cl cl 0 sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75
Xline_rl rl 0 sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75

* Comparator
Xdut cl rl clk en outp outn vddc 0 comparator

* Column loads
* Load each output as the column loads CMP: three decision latches, the code latch and 6 fF of wire.
* The column gives CMPB a dummy of the same load.
Xload_p1 outp 0 0 0 vddc vddc load_p1_q sky130_fd_sc_hd__dlxtp_1
Xload_p2 outp 0 0 0 vddc vddc load_p2_q sky130_fd_sc_hd__dlxtp_1
Xload_p3 outp 0 0 0 vddc vddc load_p3_q sky130_fd_sc_hd__dlxtp_1
Xload_p4 outp 0 vddc 0 0 vddc vddc load_p4_q sky130_fd_sc_hd__dlrtp_1
Xload_n1 outn 0 0 0 vddc vddc load_n1_q sky130_fd_sc_hd__dlxtp_1
Xload_n2 outn 0 0 0 vddc vddc load_n2_q sky130_fd_sc_hd__dlxtp_1
Xload_n3 outn 0 0 0 vddc vddc load_n3_q sky130_fd_sc_hd__dlxtp_1
Xload_n4 outn 0 vddc 0 0 vddc vddc load_n4_q sky130_fd_sc_hd__dlrtp_1
Cwire_outp outp 0 6f
Cwire_outn outn 0 6f

* Decision time steps
* Put a breakpoint every 100 ps from 0.2 ns to 1.5 ns after each falling edge, which holds the
* step under about 50 ps while the comparator regenerates. A 0.1 ns step limit alone let the
* solver take steps that moved the trip point by millivolts at sf_cold.
Vdecision_steps decision_steps 0 pwl(0 0 1n 0 {1n+period/2+0.2n} 1m {1n+period/2+0.3n} 0m {1n+period/2+0.4n} 1m {1n+period/2+0.5n} 0m {1n+period/2+0.6n} 1m {1n+period/2+0.7n} 0m {1n+period/2+0.8n} 1m {1n+period/2+0.9n} 0m {1n+period/2+1.0n} 1m {1n+period/2+1.1n} 0m {1n+period/2+1.2n} 1m {1n+period/2+1.3n} 0m {1n+period/2+1.4n} 1m {1n+period/2+1.5n} 0m {1n+period} 0 r=1n)
Rdecision_steps decision_steps 0 1meg

* Stop level
* The run stops once OUTP has flipped high, because the rest of the ramp decides nothing. The level
* stays above the supply until a quarter period after the first evaluation, which must decide low.
Vstop_level stop_level 0 pwl(0 {2*vdd} {first_evaluation+period/4} {2*vdd} {first_evaluation+period/4+edge} {0.75*vdd})
Rstop_level stop_level 0 1meg

* Limit the step to 0.5 ns outside the decisions
* The ramp moves less than 0.1 mV in that time, so the trip point holds, and the run takes half as
* long as with a 0.1 ns limit.
.tran 0.5n {ramp_end+period/2}

.control
save v(vddc) v(clk) v(outp) v(plus_source) v(minus_source) v(stop_level)
stop when v(outp) > v(stop_level)
run
let half = v(vddc)[0] / 2

* Find the first evaluation and the clock period
let first_fall = -1
let clock_period = -1
meas tran first_fall when v(clk)=$&half fall=1
meas tran clock_period trig v(clk) val=$&half fall=1 targ v(clk) val=$&half fall=2

* Check that the first decision was low
let first_check = first_fall + clock_period / 4
let first_outp = 2 * half
meas tran first_outp find v(outp) at=$&first_check

* Find the first rise of OUTP after the first decision
let flip_time = -1
meas tran flip_time when v(outp)=$&half rise=1 td=$&first_check

* Find the clock fall that started the flipping evaluation
let flip_window = flip_time - clock_period / 2
let flip_fall = -1
meas tran flip_fall when v(clk)=$&half fall=1 td=$&flip_window

* Take the input midway between the last low and the first high decision
if first_outp < half and flip_time > 0 and flip_fall > first_fall
  let last_low_fall = flip_fall - clock_period
  let input_difference = v(plus_source) - v(minus_source)
  meas tran input_high find input_difference at=$&flip_fall
  meas tran input_low find input_difference at=$&last_low_fall
  let offset_mv = 1e3 * (input_high + input_low) / 2
  echo offset_mv = $&offset_mv
end
.endc

.end
