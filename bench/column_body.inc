* Alkrest column bench body
* The column and coupling decks share this body and differ only in their stimulus.

* Supply and reference
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 1
Vref vref_source 0 {vref}
Rref vref_source VREF 50
Cref VREF 0 2p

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

* Decision time steps
.include decision_steps.inc

* Let the step follow the edges; a small print step would cap every step at that size.
* Bypass skips the model evaluation of a device whose voltages have not moved beyond the Newton tolerances,
* which most of the logic's devices are at most time points.
.option bypass=1
.tran 2n {tstop}

.control
save v(vdd) v(clk) v(xdut.pre) v(xdut.pg) v(xdut.cl) v(xdut.rl) v(xdut.vddc) v(xdut.vddl)
+ v(act_0) v(act_1) v(act_2) v(act_3) v(act_4) v(act_5) v(act_6) v(act_7)
+ v(act_8) v(act_9) v(act_10) v(act_11) v(act_12) v(act_13) v(act_14)
+ v(we) v(waddr_0) v(waddr_1) v(waddr_2) v(waddr_3) v(wdata)
+ v(code_0) v(code_1) v(code_2) v(code_3) v(valid) v(vref_source) i(vvdd) i(vref)
+ @m.xdut.xpower.xh1_c.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_c1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_c2.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_c3.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xpower.xh2_c4.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_c5.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_c6.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_c7.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xpower.xh2_c8.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_c9.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_c10.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_c11.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_c12.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xpower.xh1_l.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_l1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_l2.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xpower.xh2_l3.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xpower.xh2_l4.msky130_fd_pr__pfet_01v8_hvt[id]
run
rusage time

* Integrate the supply and header currents, with the supply's sign
* The kit's device current reads as a magnitude when a header conducts backwards (a rail above a drooping VDD),
* so each header sum takes its sign from the voltage across the headers.
let vdd_charge = integ(i(vvdd))
let vddc_direction = (v(vdd) - v(xdut.vddc)) / (abs(v(vdd) - v(xdut.vddc)) + 1e-9)
let vddl_direction = (v(vdd) - v(xdut.vddl)) / (abs(v(vdd) - v(xdut.vddl)) + 1e-9)
let vddc_current = -vddc_direction * (@m.xdut.xpower.xh1_c.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_c1.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_c2.msky130_fd_pr__pfet_01v8_hvt[id]
+ + @m.xdut.xpower.xh2_c3.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_c4.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_c5.msky130_fd_pr__pfet_01v8_hvt[id]
+ + @m.xdut.xpower.xh2_c6.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_c7.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_c8.msky130_fd_pr__pfet_01v8_hvt[id]
+ + @m.xdut.xpower.xh2_c9.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_c10.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_c11.msky130_fd_pr__pfet_01v8_hvt[id]
+ + @m.xdut.xpower.xh2_c12.msky130_fd_pr__pfet_01v8_hvt[id])
let vddl_current = -vddl_direction * (@m.xdut.xpower.xh1_l.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_l1.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_l2.msky130_fd_pr__pfet_01v8_hvt[id]
+ + @m.xdut.xpower.xh2_l3.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xpower.xh2_l4.msky130_fd_pr__pfet_01v8_hvt[id])
let vddc_charge = integ(vddc_current)
let vddl_charge = integ(vddl_current)

* Integrate the energy that VREF delivers
let vref_energy = integ(-v(vref_source) * i(vref))

* Write the waveforms at the simulator's own time points for the measurement script
set wr_singlescale
set wr_vecnames
wrdata column_waves.txt v(clk) v(xdut.pre) v(xdut.pg) v(xdut.cl) v(xdut.rl) v(xdut.vddc) v(xdut.vddl)
+ v(act_0) v(act_1) v(act_2) v(act_3) v(act_4) v(act_5) v(act_6) v(act_7)
+ v(act_8) v(act_9) v(act_10) v(act_11) v(act_12) v(act_13) v(act_14)
+ v(we) v(waddr_0) v(waddr_1) v(waddr_2) v(waddr_3) v(wdata)
+ v(code_0) v(code_1) v(code_2) v(code_3) v(valid) vdd_charge vddc_charge vddl_charge vref_energy
.endc
