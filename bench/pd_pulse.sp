* Alkrest power-down pulse

.include ../circuit/alkrest.spice
.include ../build/logic/alkrest_ctrl.spice

.param tclk={1e-6/fclk_mhz}
.param tedge=100p
.param trelease=20n
.param tpulse=425n
.param pulse_width=1n
.param tstop={tpulse+520n}

* Supply and reference
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 1
Vref vref_source 0 {vref}
Rref vref_source VREF 50
Cref VREF 0 2p

* Clock
Vclk clk_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk clk_source CLK 1k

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

* Weights 1 1 0 1 0 1 1 1 0 0 1 1 0 1 1 from row 0, so the active rows count 9
.ic v(xdut.vddc)=0 v(xdut.vddl)=0 v(xdut.cl)=0.3
+ v(xdut.xcell0.q)={vdd} v(xdut.xcell0.qb)=0 v(xdut.xcell1.q)={vdd} v(xdut.xcell1.qb)=0
+ v(xdut.xcell2.q)=0 v(xdut.xcell2.qb)={vdd} v(xdut.xcell3.q)={vdd} v(xdut.xcell3.qb)=0
+ v(xdut.xcell4.q)=0 v(xdut.xcell4.qb)={vdd} v(xdut.xcell5.q)={vdd} v(xdut.xcell5.qb)=0
+ v(xdut.xcell6.q)={vdd} v(xdut.xcell6.qb)=0 v(xdut.xcell7.q)={vdd} v(xdut.xcell7.qb)=0
+ v(xdut.xcell8.q)=0 v(xdut.xcell8.qb)={vdd} v(xdut.xcell9.q)=0 v(xdut.xcell9.qb)={vdd}
+ v(xdut.xcell10.q)={vdd} v(xdut.xcell10.qb)=0 v(xdut.xcell11.q)={vdd} v(xdut.xcell11.qb)=0
+ v(xdut.xcell12.q)=0 v(xdut.xcell12.qb)={vdd} v(xdut.xcell13.q)={vdd} v(xdut.xcell13.qb)=0
+ v(xdut.xcell14.q)={vdd} v(xdut.xcell14.qb)=0

* Limit the step to 50 ps. With 0.5 ns steps the stage 1 headers' turn-on after a pulse lifted VDDC
* by 0.7 V in one step at ff_hot, and the solution flipped three cells that a finer step keeps.
.tran 0.5n {tstop} 0 50p

.control
save v(clk) v(pd) v(xdut.pg) v(valid) v(code_0) v(code_1) v(code_2) v(code_3)
+ v(xdut.xcell0.q) v(xdut.xcell1.q) v(xdut.xcell2.q) v(xdut.xcell3.q) v(xdut.xcell4.q)
+ v(xdut.xcell5.q) v(xdut.xcell6.q) v(xdut.xcell7.q) v(xdut.xcell8.q) v(xdut.xcell9.q)
+ v(xdut.xcell10.q) v(xdut.xcell11.q) v(xdut.xcell12.q) v(xdut.xcell13.q) v(xdut.xcell14.q)
echo "pd_pulse: wake, two valid conversions, one PD pulse, recovery"
run

set wr_singlescale
set wr_vecnames
wrdata pd_pulse_waves.txt v(clk) v(pd) v(xdut.pg) v(valid) v(code_0) v(code_1) v(code_2) v(code_3)
+ v(xdut.xcell0.q) v(xdut.xcell1.q) v(xdut.xcell2.q) v(xdut.xcell3.q) v(xdut.xcell4.q)
+ v(xdut.xcell5.q) v(xdut.xcell6.q) v(xdut.xcell7.q) v(xdut.xcell8.q) v(xdut.xcell9.q)
+ v(xdut.xcell10.q) v(xdut.xcell11.q) v(xdut.xcell12.q) v(xdut.xcell13.q) v(xdut.xcell14.q)
.endc

.end
