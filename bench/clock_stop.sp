* Alkrest clock stop

.include ../circuit/alkrest.spice
.include ../build/logic/alkrest_ctrl.spice

.param tclk={1e-6/fclk_mhz}
.param tedge=100p
.param trelease=20n
.param tpause=10u
.param tclock_stop=1

* Supply and reference
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 1
Vref vref_source 0 {vref}
Rref vref_source VREF 50
Cref VREF 0 2p

* Clock, stopped low for tpause
* The pause is a whole number of periods, so the clock runs on in phase and the gate switches only
* while the free clock is low.
Vclk clk_free 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk_free clk_free 0 1meg
Bclk clk_source 0 V = v(clk_free) * (1 - u(time - tclock_stop) * u(tclock_stop + tpause - time))
Rclk clk_source CLK 1k
Vperiod period 0 {tclk}
Rperiod period 0 1meg
Vpause pause 0 {tpause}
Rpause pause 0 1meg
Vhalf half 0 {vdd/2}
Rhalf half 0 1meg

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
save v(clk) v(pd) v(xdut.pg) v(xdut.pre) v(valid) v(code_0) v(code_1) v(code_2) v(code_3)
+ v(xdut.cl) v(xdut.rl) v(period) v(pause) v(half)

* Find the last precharge release before 400 ns in a short first run
* Values that must outlive a run are kept in variables, as in the wake bench.
tran 1n 400n
meas tran release_found when v(xdut.pre)=v(half) fall=LAST
meas tran period_found find v(period) at=1n
meas tran pause_found find v(pause) at=1n

* Stop the clock a quarter period after that release
* There CL and RL float at VREF with every decision of the conversion still to come, which is the
* longest that the line waits on its own charge.
let stop = release_found + period_found / 4
let end = stop + pause_found + 21 * period_found
set stop_value = "$&stop"
set end_value = "$&end"
echo "clock_stop: clock stops at $stop_value s"
alterparam tclock_stop = $stop_value
reset
tran 1n $end_value

set wr_singlescale
set wr_vecnames
wrdata clock_stop_waves.txt v(clk) v(pd) v(xdut.pg) v(xdut.pre) v(valid) v(code_0) v(code_1) v(code_2) v(code_3) v(xdut.cl) v(xdut.rl)
.endc

.end
