* Alkrest power-down pulse

.include ../circuit/alkrest.spice
.include ../build/logic/alkrest_ctrl.spice

.param tclk={1e-6/fclk_mhz}
.param tedge=100p
.param trelease=20n
.param tpulse={trelease+3*tclk}
.param pulse_width=0.1n
.param phase_shift=0

* Supply and reference
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 1
Vref vref_source 0 {vref}
Rref vref_source VREF 50
Cref VREF 0 2p

* Clock and probes
Vclk clk_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clk_source CLK 1k
Vperiod period 0 {tclk}
Rperiod period 0 1meg
Vhalf half 0 {vdd/2}
Rhalf half 0 1meg
Vrelease release 0 {trelease}
Rrelease release 0 1meg
Vshift shift 0 {phase_shift}
Rshift shift 0 1meg
Vprobe probe 0 {tpulse}
Rprobe probe 0 1meg

* Step guard
* Its corners, set by the control script, bound the step where the headers turn on.
Vguard guard 0 pwl(0 0 1 0)
Rguard guard 0 1meg

* Power-down release, then one pulse
* The pulse's width is taken at half amplitude with 100 ps edges. Its top is held at least 1 ps,
* so the 0.1 ns pulse is 0.101 ns wide, because a PWL needs rising times.
Vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0
+ {tpulse} 0 {tpulse+tedge} {vdd} {tpulse+max(pulse_width,tedge+1p)} {vdd} {tpulse+max(pulse_width,tedge+1p)+tedge} 0)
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

* First run, up to 55 ns after the probe pulse
.tran 0.5n {tpulse+55n}

* Weights 1 1 0 1 0 1 1 1 0 0 1 1 0 1 1 from row 0, so the active rows count 9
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
save v(clk) v(pd) v(xdut.pg) v(xdut.pre) v(period) v(half) v(release) v(shift) v(probe)

* Time power-good's return after a pulse in a short first run
* The probe pulse comes three periods after release, once power-good is up, and the run stops
* 55 ns after it, the longest that power-good may stay low. Values that must outlive a run are
* kept in variables, because each run drops the vectors of the last one.
run
rusage time
meas tran period_found find v(period) at=1n
meas tran release_found find v(release) at=1n
meas tran shift_found find v(shift) at=1n
meas tran probe find v(probe) at=1n
meas tran power_good_up when v(xdut.pg)=v(half) rise=1
meas tran power_good_down when v(xdut.pg)=v(half) fall=1 from=$&probe
meas tran power_good_back when v(xdut.pg)=v(half) rise=1 from=$&power_good_down
if power_good_up > probe
  echo "pd_pulse: power-good was not up before the probe pulse"
  quit 1
end
let delay = power_good_back - probe
let cycles = ceil((probe + delay) / period_found)
let late = period_found / 8
set delay_value = "$&delay"
set cycles_value = "$&cycles"
set period_value = "$&period_found"
set early_value = 0
set late_value = "$&late"
set shift_value = "$&shift_found"
set release_value = "$&release_found"
set power_good_up_value = "$&power_good_up"
echo "pd_pulse: power-good returns $&delay s after the pulse starts"

* Find the phase at which power-good just misses a sampling edge
* The synchroniser samples a clock-tree delay after the edge at the pin. A first precharge release
* two edges after power-good is the late case, which begins within about 1.3 ns of the edge at every
* corner. Four runs narrow it within the first eighth of the period, and the check after them fails
* the bench if no run was early.
repeat 4
  let phase = ($early_value + $late_value) / 2
  let pulse_time = $cycles_value * $period_value + phase - $delay_value
  let stop = pulse_time + $delay_value + 3 * $period_value
  let back_from = pulse_time + 1n
  set phase_value = "$&phase"
  set back_value = "$&back_from"
  alterparam tpulse = $&pulse_time
  reset
  tran 0.5n $&stop
  rusage time
  meas tran trial_back when v(xdut.pg)=v(half) rise=1 from=$back_value
  meas tran first_fall when v(xdut.pre)=v(half) fall=1 from=$&trial_back
  if first_fall > ($cycles_value + 2) * $period_value
    set late_value = $phase_value
  else
    set early_value = $phase_value
  end
end
echo "pd_pulse: late phase begins between $early_value and $late_value s after the edge"
if $early_value = 0
  echo "Error: pd_pulse: every search run was the late case, so the search never found the boundary"
end

* Pulse once the column gives valid codes, in the worst phase
* The column wakes within the 300 ns of the wake-up row, so the first edge after that and one more
* period carries a valid code. The run ends 300 ns after the pulse, the most that the restart may
* take. A nonzero phase_shift moves the pulse from the worst phase, to compare two phases.
* Aim power-good 0.5 ns past the phase found, because this run's finer step moves its return by
* up to 0.2 ns against the search runs, which could land it before the sampling edge. The
* measurement script checks that the logic left reset one edge late.
let edge = ceil(($release_value + 300n + $delay_value) / $period_value) + 1
let pulse_time = edge * $period_value + $late_value + 0.5n + $shift_value - $delay_value
let stop = pulse_time + 305n

* Place a corner every 50 ps where the headers turn on
* ngspice has no step limit for part of a run, and a 50 ps limit on the whole run costs nearly
* three times as long. A PWL corner is a breakpoint, which no step may pass. The windows run from
* the release to 5 ns after power-good first rose, and from the pulse to 5 ns after power-good
* returns. The measurement script checks the largest step in each.
let first_end = $power_good_up_value + 5n
let second_end = pulse_time + $delay_value + 5n
let first_count = ceil((first_end - $release_value) / 50p)
let second_count = ceil((second_end - pulse_time) / 50p)
let corners = vector(2 * (first_count + second_count))
let index = 0
while index < first_count + second_count
  if index < first_count
    let corners[2 * index] = $release_value + index * 50p
  else
    let corners[2 * index] = pulse_time + (index - first_count) * 50p
  end
  let corners[2 * index + 1] = 1m * (index - 2 * floor(index / 2))
  let index = index + 1
end
alterparam tpulse = $&pulse_time
reset
alter @vguard[pwl] = corners
save v(clk) v(pd) v(xdut.pg) v(xdut.pre) v(valid) v(code_0) v(code_1) v(code_2) v(code_3)
+ v(xdut.xline.xcell0_q) v(xdut.xline.xcell1_q) v(xdut.xline.xcell2_q) v(xdut.xline.xcell3_q) v(xdut.xline.xcell4_q)
+ v(xdut.xline.xcell5_q) v(xdut.xline.xcell6_q) v(xdut.xline.xcell7_q) v(xdut.xline.xcell8_q) v(xdut.xline.xcell9_q)
+ v(xdut.xline.xcell10_q) v(xdut.xline.xcell11_q) v(xdut.xline.xcell12_q) v(xdut.xline.xcell13_q) v(xdut.xline.xcell14_q)
tran 0.5n $&stop
rusage time

set wr_singlescale
set wr_vecnames
wrdata pd_pulse_waves.txt v(clk) v(pd) v(xdut.pg) v(xdut.pre) v(valid) v(code_0) v(code_1) v(code_2) v(code_3)
+ v(xdut.xline.xcell0_q) v(xdut.xline.xcell1_q) v(xdut.xline.xcell2_q) v(xdut.xline.xcell3_q) v(xdut.xline.xcell4_q)
+ v(xdut.xline.xcell5_q) v(xdut.xline.xcell6_q) v(xdut.xline.xcell7_q) v(xdut.xline.xcell8_q) v(xdut.xline.xcell9_q)
+ v(xdut.xline.xcell10_q) v(xdut.xline.xcell11_q) v(xdut.xline.xcell12_q) v(xdut.xline.xcell13_q) v(xdut.xline.xcell14_q)
.endc

.end
