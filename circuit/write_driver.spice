* Alkrest write driver

.subckt write_driver D BL BLB VDDC VSS

* Input inverter
Xp_in dn D VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic load
Xn_in dn D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic load

* Bit-line driver
Xp_bl BL dn VDDC VDDC sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 fF line in under 0.5 ns at ss_cold
Xn_bl BL dn VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the written cell's pull-up through its access device

* Complement inverter
Xp_cp dp dn VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, fanout 3
Xn_cp dp dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fanout 3

* Complement bit-line driver
Xp_blb BLB dp VDDC VDDC sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 fF line in under 0.5 ns at ss_cold
Xn_blb BLB dp VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the written cell's pull-up through its access device

* Wire estimates
Cw_bl BL VSS 1.0f $ route from driver to column foot
Cw_blb BLB VSS 1.0f $ route from driver to column foot
Cw_dn dn VSS 0.3f $ local
Cw_dp dp VSS 0.3f $ local

.ends write_driver
