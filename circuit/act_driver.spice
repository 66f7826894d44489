* Alkrest activation driver

.subckt act_driver A ACTB VDDC VSS

* Row driver
Xp ACTB A VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one row's AND-pair gates, about 4 fF with wire
Xn ACTB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one row's AND-pair gates, about 4 fF with wire

* Wire estimate
Cwactb ACTB VSS 3f

.ends act_driver
