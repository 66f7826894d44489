* Alkrest output clamp

.subckt output_clamp A Y PG VDD VSS

* Gated NAND
* PG drives the bottom device of the stack, so a floating A at mid-rail finds no path to VSS
* while PG is low.
Xp_a nb A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum hvt, always-on leakage
Xp_pg nb PG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum hvt, always-on leakage
Xn_a nb A stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum for the two-high stack
Xn_pg stack PG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum for the two-high stack

* Output inverter
Xp_y Y nb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF pad load in under 1 ns at ss_cold, hvt keeps the off leakage low with Y low
Xn_y Y nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.58 ps=4.58 $ matches the hvt rise

* Wire estimates
Cw_nb nb VSS 0.3f $ local
Cw_y Y VSS 2.0f $ route to the pin

.ends output_clamp
