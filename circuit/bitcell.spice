* Alkrest bitcell

.subckt bitcell WL BL BLB ACTB CL VDD VDDL VSS

* Storage inverters
* The hvt pull-ups set the hold leakage and stay weak against the access devices, so the cell
* is sized for writing only. It is never read through its bit lines.
Xpu_q q qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum hvt, low leakage, weak for writes
Xpd_q q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds q low, no read ratio needed
Xpu_qb qb q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum hvt, low leakage, weak for writes
Xpd_qb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds qb low, no read ratio needed

* Access devices
Xax_q BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 10x the hvt pull-up current at -40 C
Xax_qb BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 10x the hvt pull-up current at -40 C

* Compute pair
Xpc_qb mid qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, 15 plates to 0.05 LSB in 3.5 ns at ss_cold
Xpc_act plate ACTB mid VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, 15 plates to 0.05 LSB in 3.5 ns at ss_cold
Xnc_qb plate qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one alone pulls the plate low twice as fast as the pair lifts it
Xnc_act plate ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one alone pulls the plate low twice as fast as the pair lifts it

* Unit capacitor
Xcu CL plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

.ends bitcell
