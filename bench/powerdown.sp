* Alkrest power-down current with weights kept

.include ../circuit/alkrest.spice
.include ../build/logic/alkrest_ctrl.spice
.include powerdown_stimulus.inc

* Supply and reference
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 1
Vref vref_source 0 {vref}
Rref vref_source VREF 50
Cref VREF 0 2p

* Activations idle
Vzero zero_source 0 0
Ract0 zero_source ACT_0 1k
Ract1 zero_source ACT_1 1k
Ract2 zero_source ACT_2 1k
Ract3 zero_source ACT_3 1k
Ract4 zero_source ACT_4 1k
Ract5 zero_source ACT_5 1k
Ract6 zero_source ACT_6 1k
Ract7 zero_source ACT_7 1k
Ract8 zero_source ACT_8 1k
Ract9 zero_source ACT_9 1k
Ract10 zero_source ACT_10 1k
Ract11 zero_source ACT_11 1k
Ract12 zero_source ACT_12 1k
Ract13 zero_source ACT_13 1k
Ract14 zero_source ACT_14 1k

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

* Let the step follow the edges; a small print step would cap every step at that size.
.tran 0.5n {tstop}

.control
save v(clk) v(pd) v(we) v(waddr_0) v(waddr_1) v(waddr_2) v(waddr_3) v(wdata) v(valid) i(vvdd)
+ v(xdut.xline.xcell0_q) v(xdut.xline.xcell1_q) v(xdut.xline.xcell2_q) v(xdut.xline.xcell3_q) v(xdut.xline.xcell4_q)
+ v(xdut.xline.xcell5_q) v(xdut.xline.xcell6_q) v(xdut.xline.xcell7_q) v(xdut.xline.xcell8_q) v(xdut.xline.xcell9_q)
+ v(xdut.xline.xcell10_q) v(xdut.xline.xcell11_q) v(xdut.xline.xcell12_q) v(xdut.xline.xcell13_q) v(xdut.xline.xcell14_q)
run
rusage time

set wr_singlescale
set wr_vecnames
wrdata powerdown_waves.txt v(clk) v(pd) v(we) v(waddr_0) v(waddr_1) v(waddr_2) v(waddr_3) v(wdata) v(valid) i(vvdd)
+ v(xdut.xline.xcell0_q) v(xdut.xline.xcell1_q) v(xdut.xline.xcell2_q) v(xdut.xline.xcell3_q) v(xdut.xline.xcell4_q)
+ v(xdut.xline.xcell5_q) v(xdut.xline.xcell6_q) v(xdut.xline.xcell7_q) v(xdut.xline.xcell8_q) v(xdut.xline.xcell9_q)
+ v(xdut.xline.xcell10_q) v(xdut.xline.xcell11_q) v(xdut.xline.xcell12_q) v(xdut.xline.xcell13_q) v(xdut.xline.xcell14_q)
.endc

.end
