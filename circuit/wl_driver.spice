* Alkrest word-line driver

.subckt wl_driver A WL PGB VDDC VSS

* Input inverter
Xp_in an A VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic load, fanout 3 to the output stage
Xn_in an A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic load, fanout 3 to the output stage

* Output inverter
Xp_out WL an VDDC VDDC sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 fF row load in well under 1 ns at ss_cold, beats the clamp if PGB is late
Xn_out WL an VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall as fast as the rise

* Power-down clamp
* PGB comes from the VDD domain and stays high while VDDC collapses, so the word line cannot
* float up and open a cell.
Xn_clamp WL PGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds a node with no driver

* Wire estimates
Cw_wl WL VSS 3.0f $ 20 um across the column
Cw_a A VSS 0.5f $ input stub

.ends wl_driver
