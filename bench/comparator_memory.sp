* Alkrest comparator trip point after a decision

.include ../circuit/comparator.spice
.include ../circuit/precharge.spice
.include ../circuit/bitcell.spice
.include ../circuit/dac.spice

.param period={1000n/fclk_mhz}
.param edge=100p
.param logic_delay=0.5n
.param previous_mv=25
.param test_mv=0
.param base=0.8
* Plate swing that moves the line by 1 mV, from the test units (2 of about 37)
.param plate_gain=18.5m
.param previous_plate={base+previous_mv*plate_gain}
.param test_plate={base+test_mv*plate_gain}

* Supplies
Vvddc vddc_source 0 {vdd}
Rvddc vddc_source vddc 1
Cvddc vddc 0 20p
Vvddl vddl_source 0 {vdd}
Rvddl vddl_source vddl 1
Cvddl vddl 0 3p
Vvdd vdd 0 {vdd}
Vvref vref_source 0 {vref}
Rvref vref_source vref 50
Cvref vref 0 2p

* Clock as the column gives it
* The pin's source has 1 kohm and 100 ps edges, and CLK also drives the logic's clock pins and 20 fF of wire.
Vclock clock_source 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Rclock clock_source clk 1k
Cwire_clk clk 0 20f
Xclk_flop0 clk 0 0 0 0 vddc vddc clk_flop0_q sky130_fd_sc_hd__dfrtp_1
Xclk_flop1 clk 0 0 0 0 vddc vddc clk_flop1_q sky130_fd_sc_hd__dfrtp_1
Xclk_flop2 clk 0 0 0 0 vddc vddc clk_flop2_q sky130_fd_sc_hd__dfrtp_1
Xclk_nor0 clk vddc 0 0 vddc vddc clk_nor0_y sky130_fd_sc_hd__nor2_1
Xclk_nor1 clk vddc 0 0 vddc vddc clk_nor1_y sky130_fd_sc_hd__nor2_1
Xclk_nor2 clk vddc 0 0 vddc vddc clk_nor2_y sky130_fd_sc_hd__nor2_1
Xclk_nor3 clk vddc 0 0 vddc vddc clk_nor3_y sky130_fd_sc_hd__nor2_1
Xclk_nor4 clk vddc 0 0 vddc vddc clk_nor4_y sky130_fd_sc_hd__nor2_1
Xclk_nor5 clk vddc 0 0 vddc vddc clk_nor5_y sky130_fd_sc_hd__nor2_1
Xclk_nor6 clk vddc 0 0 vddc vddc clk_nor6_y sky130_fd_sc_hd__nor2_1
Xclk_nor7 clk vddc 0 0 vddc vddc clk_nor7_y sky130_fd_sc_hd__nor2_1
Xclk_nor8 clk vddc 0 0 vddc vddc clk_nor8_y sky130_fd_sc_hd__nor2_1
Xclk_nor9 clk vddc 0 0 vddc vddc clk_nor9_y sky130_fd_sc_hd__nor2_1
Xclk_and0 0 clk 0 0 vddc vddc clk_and0_x sky130_fd_sc_hd__and2b_1
Xclk_and1 0 clk 0 0 vddc vddc clk_and1_x sky130_fd_sc_hd__and2b_1
Xclk_or0 clk vddc 0 0 vddc vddc clk_or0_x sky130_fd_sc_hd__or2_1
Xclk_or1 clk vddc 0 0 vddc vddc clk_or1_x sky130_fd_sc_hd__or2_1
Xclk_aoi clk 0 0 0 0 0 vddc vddc clk_aoi_y sky130_fd_sc_hd__a31oi_1

* Enable and precharge from the logic
* Cycle 0 runs from 0 to one period with the line joined to VREF in its high half. Cycles 1 and 2
* follow, with the enable raised a logic delay after the edge that starts cycle 1.
Venable enable_source 0 pwl(0 0 {period+logic_delay} 0 {period+logic_delay+edge} {vdd})
Renable enable_source en 1k
Vprecharge pre_source 0 pwl(0 {vdd} {period/2+logic_delay} {vdd} {period/2+logic_delay+edge} 0)
Rprecharge pre_source pre 1k

* Line
* The drawn line, with its fifteen plates held low and the DAC's plates at reset, holds CL as in the
* column, and RL is its replica.
Vactb actb_source 0 {vdd}
Ractb actb_source actb 1k
Rword wl 0 1k
Rbit bl vddc 1k
Rbitb blb vddc 1k
Rdac_bits dac_bits 0 1k
Rdac_half dac_half vddc 1k
Xline wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ actb actb actb actb actb actb actb actb actb actb actb actb actb actb actb
+ bl blb dac_bits dac_bits dac_bits dac_bits dac_half pre cl rl vref vdd vddl vddc 0 line

* Test units
* Two units on each line, so both lines gain the same capacitance. The CL pair's plate sets the
* previous decision in cycle 1 and the tested level in cycle 2, and the RL pair's plate stays still.
Vtest test_source 0 pwl(0 {base} {period+logic_delay} {base} {period+logic_delay+edge} {previous_plate}
+ {2*period+logic_delay} {previous_plate} {2*period+logic_delay+edge} {test_plate})
Rtest test_source test_plate 1k
Xtest_cl0 cl test_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xtest_cl1 cl test_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Vstill still_source 0 {base}
Rstill still_source still_plate 1k
Xtest_rl0 rl still_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xtest_rl1 rl still_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Comparator
Xdut cl rl clk en outp outn vddc 0 comparator

* Column loads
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

* Step at most 25 ps, within 0.1 mV of a 10 ps run on the trip point at sf_cold. 50 ps read
* 0.5 mV low and 150 ps 5 mV low.
.tran 10p {3*period} 0 25p

.control
save v(clk) v(cl) v(rl) v(outp) v(outn) v(pre)
run

* Take the edges from a first run
* Each run opens a new plot, so the search keeps its state in shell variables, not vectors.
let level = v(clk)[0] / 2
meas tran release_edge when v(clk)=$&level fall=1
meas tran first_rise when v(clk)=$&level rise=1
meas tran second_rise when v(clk)=$&level rise=2
let period_s = second_rise - first_rise
let after_release = first_rise - 1n
let end_previous = second_rise - 0.5n
let before_test = second_rise + period_s / 2 - 0.2n
let end_test = second_rise + period_s - 0.5n
set level = "$&level"
set before_release = "$&release_edge"
set after_release = "$&after_release"
set end_previous = "$&end_previous"
set before_test = "$&before_test"
set end_test = "$&end_test"
set failures = 0

* Search each history's trip point by bisection of the tested plate
* Ten halvings of 80 mV resolve the line to 0.08 mV. Finer steps reach levels at which the latch
* does not settle within the half period, which the check below would count as a failure.
foreach previous 25 -25
  alterparam previous_mv = $previous
  set low = -40
  set high = 40
  set resolved = 1
  set moved_low = 0
  set moved_high = 0
  set steps = ( 1 2 3 4 5 6 7 8 9 10 )
  foreach step $steps
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam test_mv = $middle
    reset
    run
    meas tran previous_p find v(outp) at=$end_previous
    meas tran previous_n find v(outn) at=$end_previous
    meas tran test_p find v(outp) at=$end_test
    meas tran test_n find v(outn) at=$end_test
    meas tran line_before find v(cl) at=$before_test
    meas tran replica_before find v(rl) at=$before_test

    * Check that both decisions resolved and the previous one went the intended way
    * Compare with gt and lt, because ngspice reads > as a redirection
    let previous_high = previous_p gt $level and previous_n lt $level
    let previous_low = previous_p lt $level and previous_n gt $level
    let test_high = test_p gt $level and test_n lt $level
    let test_low = test_p lt $level and test_n gt $level
    if $previous gt 0 and previous_high eq 0
      set resolved = 0
    end
    if $previous lt 0 and previous_low eq 0
      set resolved = 0
    end
    if test_high eq 0 and test_low eq 0
      set resolved = 0
    end
    let difference = 1000 * (line_before - replica_before)
    if test_high
      set high = $middle
      set high_difference = "$&difference"
      set moved_high = 1
    else
      set low = $middle
      set low_difference = "$&difference"
      set moved_low = 1
    end
  end
  if $resolved eq 0 or $moved_low eq 0 or $moved_high eq 0
    echo "comparator_memory: the search after a $previous mV decision did not resolve"
    set failures = 1
  else
    let trip = ($high_difference + $low_difference) / 2
    if $previous gt 0
      set trip_after_high = "$&trip"
    else
      set trip_after_low = "$&trip"
    end
  end
end

* Read the release injection and the kick from the last run, which sits at a trip point
meas tran line_held find v(cl) at=$before_release
meas tran replica_held find v(rl) at=$before_release
meas tran line_released find v(cl) at=$after_release
meas tran replica_released find v(rl) at=$after_release
meas tran line_kick max v(cl) from=$before_test to=$end_test
meas tran replica_kick max v(rl) from=$before_test to=$end_test
meas tran line_dip min v(cl) from=$before_test to=$end_test
meas tran replica_dip min v(rl) from=$before_test to=$end_test

* Print the figures only when every search resolved
if $failures eq 0
  let injection_mv = 1000 * ((line_released - line_held) - (replica_released - replica_held))
  let kick_up = 1000 * ((line_kick - line_before) - (replica_kick - replica_before))
  let kick_down = 1000 * ((line_dip - line_before) - (replica_dip - replica_before))
  let kick_mv = abs(kick_up)
  if abs(kick_down) gt kick_mv
    let kick_mv = abs(kick_down)
  end
  let memory_mv = abs($trip_after_high - $trip_after_low)
  echo trip_after_high_mv = $trip_after_high
  echo trip_after_low_mv = $trip_after_low
  echo memory_mv = $&memory_mv
  echo injection_mv = $&injection_mv
  echo kick_mv = $&kick_mv
end
.endc

.end
