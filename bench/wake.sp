* Alkrest wake-up from power-down

.include ../circuit/alkrest.spice
.include ../build/logic/alkrest_ctrl.spice

.param tclk={1e-6/fclk_mhz}
.param tedge=100p
.param trelease=60n
.param release_shift=0

* Supply and reference
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 1
Vref vref_source 0 {vref}
Rref vref_source VREF 50
Cref VREF 0 2p

* Clock and period probe
Vclk clk_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clk_source CLK 1k
Vperiod period 0 {tclk}
Rperiod period 0 1meg
Vhalf half 0 {vdd/2}
Rhalf half 0 1meg
Vshift shift 0 {release_shift}
Rshift shift 0 1meg

* Decision time steps
.include decision_steps.inc

* Step guard
* Its corners, set by the control script, bound the step where the headers turn on.
Vguard guard 0 pwl(0 0 1 0)
Rguard guard 0 1meg

* Power-down release
Vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
Rpd pd_source PD 1k

* Activations, every row but 2, 8 and 14
Vone one_source 0 {vdd}
Vzero zero_source 0 0
Ract0 one_source ACT_0 1k
Ract1 one_source ACT_1 1k
Ract2 zero_source ACT_2 1k
Ract3 one_source ACT_3 1k
Ract4 one_source ACT_4 1k
Ract5 one_source ACT_5 1k
Ract6 one_source ACT_6 1k
Ract7 one_source ACT_7 1k
Ract8 zero_source ACT_8 1k
Ract9 one_source ACT_9 1k
Ract10 one_source ACT_10 1k
Ract11 one_source ACT_11 1k
Ract12 one_source ACT_12 1k
Ract13 one_source ACT_13 1k
Ract14 zero_source ACT_14 1k

* Write port idle
Rwe zero_source WE 1k
Rwaddr0 zero_source WADDR_0 1k
Rwaddr1 zero_source WADDR_1 1k
Rwaddr2 zero_source WADDR_2 1k
Rwaddr3 zero_source WADDR_3 1k
Rwdata zero_source WDATA 1k

* Column
Xdut VDD 0 VREF CLK PD
+ ACT_0 ACT_1 ACT_2 ACT_3 ACT_4 ACT_5 ACT_6 ACT_7 ACT_8 ACT_9 ACT_10 ACT_11 ACT_12 ACT_13 ACT_14
+ WE WADDR_0 WADDR_1 WADDR_2 WADDR_3 WDATA CODE_0 CODE_1 CODE_2 CODE_3 VALID alkrest

* Output loads
Ccode0 CODE_0 0 20f
Ccode1 CODE_1 0 20f
Ccode2 CODE_2 0 20f
Ccode3 CODE_3 0 20f
Cvalid VALID 0 20f

* Weights 1 1 0 1 0 1 1 1 0 0 1 1 0 1 1 from row 0, so the active rows count 9
* Start with collapsed rails and the line 0.7 V below VREF.
.ic v(xdut.vddc)=0 v(xdut.vddl)=0 v(xdut.cl)=0.3
+ v(xdut.xline.xcell0_q)={vdd} v(xdut.xline.xcell0_qb)=0 v(xdut.xline.xcell1_q)={vdd} v(xdut.xline.xcell1_qb)=0
+ v(xdut.xline.xcell2_q)=0 v(xdut.xline.xcell2_qb)={vdd} v(xdut.xline.xcell3_q)={vdd} v(xdut.xline.xcell3_qb)=0
+ v(xdut.xline.xcell4_q)=0 v(xdut.xline.xcell4_qb)={vdd} v(xdut.xline.xcell5_q)={vdd} v(xdut.xline.xcell5_qb)=0
+ v(xdut.xline.xcell6_q)={vdd} v(xdut.xline.xcell6_qb)=0 v(xdut.xline.xcell7_q)={vdd} v(xdut.xline.xcell7_qb)=0
+ v(xdut.xline.xcell8_q)=0 v(xdut.xline.xcell8_qb)={vdd} v(xdut.xline.xcell9_q)=0 v(xdut.xline.xcell9_qb)={vdd}
+ v(xdut.xline.xcell10_q)={vdd} v(xdut.xline.xcell10_qb)=0 v(xdut.xline.xcell11_q)={vdd} v(xdut.xline.xcell11_qb)=0
+ v(xdut.xline.xcell12_q)=0 v(xdut.xline.xcell12_qb)={vdd} v(xdut.xline.xcell13_q)={vdd} v(xdut.xline.xcell13_qb)=0
+ v(xdut.xline.xcell14_q)={vdd} v(xdut.xline.xcell14_qb)=0

.control
save v(clk) v(pd) v(xdut.pg) v(xdut.pre) v(valid) v(code_0) v(code_1) v(code_2) v(code_3) v(period) v(half) v(shift)

* Measure the power-good delay in a short first run
* The run stops once power-good has risen. Each run starts a new plot and drops the vectors of the
* last one, so values that must outlive a run are kept in variables, and a vector reaches a command
* only through a variable.
stop when v(xdut.pg) > v(half)
tran 0.5n 200n
delete all
meas tran power_good when v(xdut.pg)=v(half) rise=1
meas tran period_found find v(period) at=1n
meas tran shift_found find v(shift) at=1n
let delay = power_good - 60n
let cycles = ceil((60n + delay) / period_found)
let late = period_found / 8
set delay_value = "$&delay"
set cycles_value = "$&cycles"
set period_value = "$&period_found"
set early_value = 0
set late_value = "$&late"
set shift_value = "$&shift_found"

* Find the phase at which power-good just misses a sampling edge, then release there
* The synchroniser samples a clock-tree delay after the edge at the pin, and releasing two edges
* after power-good is the late case. The late case begins within about 1.3 ns of the edge at every
* corner, so runs 1 to 4 narrow it within the first eighth of the period, and the checks after the
* runs fail the bench if it lies outside. Run 5 releases so that power-good rises at the earliest
* late phase found, the worst phase, and runs 20 ns past the 300 ns wake-up limit. A nonzero
* release_shift moves run 5 from that phase, to compare two phases.
set run_value = 1
repeat 5
  if $run_value < 5
    let phase = ($early_value + $late_value) / 2
  else
    echo "wake: late phase begins between $early_value and $late_value s after the edge"
    let phase = $late_value + $shift_value
  end
  let release = $cycles_value * $period_value + phase - $delay_value
  let stop = release + $delay_value + 3 * $period_value
  if $run_value = 5
    let stop = release + 320n
  end
  set phase_value = "$&phase"
  set release_value = "$&release"
  set stop_value = "$&stop"

  * Place a corner every 50 ps where the headers turn on
  * The cells keep their weights through the turn-on, and a step of 0.5 ns or more there can land a
  * cell in the other state in the simulator alone. ngspice has no step limit for part of a run, and
  * a PWL corner is a breakpoint that no step may pass, so the corners run from the release to 5 ns
  * after power-good rises. The measurement script checks the largest step there. Every run takes
  * them, because the step there also moves power-good's edge by a few hundred picoseconds, which
  * put the last run on the early side of the phase that searches without them had found.
  let guard_count = ceil(($delay_value + 5n) / 50p)
  let corners = vector(2 * guard_count)
  let index = 0
  while index < guard_count
    let corners[2 * index] = release + index * 50p
    let corners[2 * index + 1] = 1m * (index - 2 * floor(index / 2))
    let index = index + 1
  end
  alterparam trelease = $release_value
  reset
  alter @vguard[pwl] = corners
  tran 0.5n $stop_value
  meas tran first_fall when v(xdut.pre)=v(half) fall=1 from=$release_value

  * Keep the search's bounds
  if $run_value < 5
    if first_fall > ($cycles_value + 2) * $period_value
      set late_value = $phase_value
    else
      set early_value = $phase_value
    end
  end
  let next_run = $run_value + 1
  set run_value = "$&next_run"
end

* Check that the search held the boundary and that the last run was the late case
if $early_value = 0
  echo "Error: wake: every search run was the late case, so the search never found the boundary"
end
if $shift_value = 0
  if first_fall < ($cycles_value + 2) * $period_value
    echo "Error: wake: the last run released in the early case, so its wake-up time is not the worst"
  end
end

set wr_singlescale
set wr_vecnames
wrdata wake_waves.txt v(clk) v(pd) v(xdut.pg) v(valid) v(code_0) v(code_1) v(code_2) v(code_3)
.endc

.end
