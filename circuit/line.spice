* Alkrest compute line

.include bitcell.spice
.include dac.spice
.include precharge.spice

.subckt line WL_0 WL_1 WL_2 WL_3 WL_4 WL_5 WL_6 WL_7 WL_8 WL_9 WL_10 WL_11 WL_12 WL_13 WL_14
+ ACTB_0 ACTB_1 ACTB_2 ACTB_3 ACTB_4 ACTB_5 ACTB_6 ACTB_7 ACTB_8 ACTB_9 ACTB_10 ACTB_11 ACTB_12 ACTB_13 ACTB_14
+ BL BLB S3 S2 S1 S0 SH PRE CL RL VREF VDD VDDL VDDC VSS

* Cells
Xcell0 WL_0 BL BLB ACTB_0 CL VDD VDDL VSS bitcell
Xcell1 WL_1 BL BLB ACTB_1 CL VDD VDDL VSS bitcell
Xcell2 WL_2 BL BLB ACTB_2 CL VDD VDDL VSS bitcell
Xcell3 WL_3 BL BLB ACTB_3 CL VDD VDDL VSS bitcell
Xcell4 WL_4 BL BLB ACTB_4 CL VDD VDDL VSS bitcell
Xcell5 WL_5 BL BLB ACTB_5 CL VDD VDDL VSS bitcell
Xcell6 WL_6 BL BLB ACTB_6 CL VDD VDDL VSS bitcell
Xcell7 WL_7 BL BLB ACTB_7 CL VDD VDDL VSS bitcell
Xcell8 WL_8 BL BLB ACTB_8 CL VDD VDDL VSS bitcell
Xcell9 WL_9 BL BLB ACTB_9 CL VDD VDDL VSS bitcell
Xcell10 WL_10 BL BLB ACTB_10 CL VDD VDDL VSS bitcell
Xcell11 WL_11 BL BLB ACTB_11 CL VDD VDDL VSS bitcell
Xcell12 WL_12 BL BLB ACTB_12 CL VDD VDDL VSS bitcell
Xcell13 WL_13 BL BLB ACTB_13 CL VDD VDDL VSS bitcell
Xcell14 WL_14 BL BLB ACTB_14 CL VDD VDDL VSS bitcell

* DAC and precharge with its replica
Xdac S3 S2 S1 S0 SH CL VDDL VSS dac
Xprecharge PRE CL RL VREF VDDC VDD VSS precharge

* Dummy units
* Ten units close the array's ends and fill the slots beside the last cell, with both plates on VSS,
* so that every active unit sees the same neighbours.
Xdummy0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdummy1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdummy2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdummy3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdummy4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdummy5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdummy6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdummy7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdummy8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xdummy9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

.ends line
