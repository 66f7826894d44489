* Alkrest line DAC

.subckt dac S3 S2 S1 S0 SH CL VDDL VSS

* Bit 3 units
Xc3a CL plate3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc3b CL plate3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc3c CL plate3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc3d CL plate3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc3e CL plate3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc3f CL plate3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc3g CL plate3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc3h CL plate3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Bit 2 units
Xc2a CL plate2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc2b CL plate2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc2c CL plate2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc2d CL plate2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Bit 1 units
Xc1a CL plate1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xc1b CL plate1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Bit 0 unit
Xc0a CL plate0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Half unit
* The half unit is 1.175 um long so that (w + 0.15)(l + 0.15) is half the unit's modelled area.
Xch CL plateh sky130_fd_pr__cap_mim_m3_1 w=2.5 l=1.175

* Plate drivers
* Each stage settles its plate to 0.05 LSB in 3.5 ns at ss_cold, so the widths scale with the units driven.
Xp3 plate3 S3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units, 115 fF
Xn3 plate3 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units, 115 fF
Xp2 plate2 S2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
Xn2 plate2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units
Xp1 plate1 S1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 units
Xn1 plate1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 units
Xp0 plate0 S0 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum ratioed pair
Xn0 plate0 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum ratioed pair
Xph plateh SH VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum ratioed pair
Xnh plateh SH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum ratioed pair

.ends dac
