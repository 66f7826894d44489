* Alkrest column

.include line.spice
.include comparator.spice
.include act_driver.spice
.include wl_driver.spice
.include write_driver.spice
.include power_control.spice
.include output_clamp.spice

.subckt alkrest VDD VSS VREF CLK PD
+ ACT_0 ACT_1 ACT_2 ACT_3 ACT_4 ACT_5 ACT_6 ACT_7 ACT_8 ACT_9 ACT_10 ACT_11 ACT_12 ACT_13 ACT_14
+ WE WADDR_0 WADDR_1 WADDR_2 WADDR_3 WDATA CODE_0 CODE_1 CODE_2 CODE_3 VALID

* Power control
Xpower PD VDDC VDDL PG PGB VDD VSS power_control

* Control logic
Xlogic CLK PG
+ ACT_0 ACT_1 ACT_2 ACT_3 ACT_4 ACT_5 ACT_6 ACT_7 ACT_8 ACT_9 ACT_10 ACT_11 ACT_12 ACT_13 ACT_14
+ WE WADDR_0 WADDR_1 WADDR_2 WADDR_3 WDATA CMP PRE CMP_EN
+ ACT_ON_0 ACT_ON_1 ACT_ON_2 ACT_ON_3 ACT_ON_4 ACT_ON_5 ACT_ON_6 ACT_ON_7
+ ACT_ON_8 ACT_ON_9 ACT_ON_10 ACT_ON_11 ACT_ON_12 ACT_ON_13 ACT_ON_14
+ SAR_0 SAR_1 SAR_2 SAR_3 HALF_LOW
+ WL_ON_0 WL_ON_1 WL_ON_2 WL_ON_3 WL_ON_4 WL_ON_5 WL_ON_6 WL_ON_7
+ WL_ON_8 WL_ON_9 WL_ON_10 WL_ON_11 WL_ON_12 WL_ON_13 WL_ON_14
+ BIT_DATA CODE_INT_0 CODE_INT_1 CODE_INT_2 CODE_INT_3 VALID_INT VDDC VSS alkrest_ctrl

* Activation drivers
Xact0 ACT_ON_0 ACTB_0 VDDC VSS act_driver
Xact1 ACT_ON_1 ACTB_1 VDDC VSS act_driver
Xact2 ACT_ON_2 ACTB_2 VDDC VSS act_driver
Xact3 ACT_ON_3 ACTB_3 VDDC VSS act_driver
Xact4 ACT_ON_4 ACTB_4 VDDC VSS act_driver
Xact5 ACT_ON_5 ACTB_5 VDDC VSS act_driver
Xact6 ACT_ON_6 ACTB_6 VDDC VSS act_driver
Xact7 ACT_ON_7 ACTB_7 VDDC VSS act_driver
Xact8 ACT_ON_8 ACTB_8 VDDC VSS act_driver
Xact9 ACT_ON_9 ACTB_9 VDDC VSS act_driver
Xact10 ACT_ON_10 ACTB_10 VDDC VSS act_driver
Xact11 ACT_ON_11 ACTB_11 VDDC VSS act_driver
Xact12 ACT_ON_12 ACTB_12 VDDC VSS act_driver
Xact13 ACT_ON_13 ACTB_13 VDDC VSS act_driver
Xact14 ACT_ON_14 ACTB_14 VDDC VSS act_driver

* Word-line drivers
Xwl0 WL_ON_0 WL_0 PGB VDDC VSS wl_driver
Xwl1 WL_ON_1 WL_1 PGB VDDC VSS wl_driver
Xwl2 WL_ON_2 WL_2 PGB VDDC VSS wl_driver
Xwl3 WL_ON_3 WL_3 PGB VDDC VSS wl_driver
Xwl4 WL_ON_4 WL_4 PGB VDDC VSS wl_driver
Xwl5 WL_ON_5 WL_5 PGB VDDC VSS wl_driver
Xwl6 WL_ON_6 WL_6 PGB VDDC VSS wl_driver
Xwl7 WL_ON_7 WL_7 PGB VDDC VSS wl_driver
Xwl8 WL_ON_8 WL_8 PGB VDDC VSS wl_driver
Xwl9 WL_ON_9 WL_9 PGB VDDC VSS wl_driver
Xwl10 WL_ON_10 WL_10 PGB VDDC VSS wl_driver
Xwl11 WL_ON_11 WL_11 PGB VDDC VSS wl_driver
Xwl12 WL_ON_12 WL_12 PGB VDDC VSS wl_driver
Xwl13 WL_ON_13 WL_13 PGB VDDC VSS wl_driver
Xwl14 WL_ON_14 WL_14 PGB VDDC VSS wl_driver

* Write driver
Xwrite BIT_DATA BL BLB VDDC VSS write_driver

* Compute line
Xline WL_0 WL_1 WL_2 WL_3 WL_4 WL_5 WL_6 WL_7 WL_8 WL_9 WL_10 WL_11 WL_12 WL_13 WL_14
+ ACTB_0 ACTB_1 ACTB_2 ACTB_3 ACTB_4 ACTB_5 ACTB_6 ACTB_7 ACTB_8 ACTB_9 ACTB_10 ACTB_11 ACTB_12 ACTB_13 ACTB_14
+ BL BLB SAR_3 SAR_2 SAR_1 SAR_0 HALF_LOW PRE CL RL VREF VDD VDDL VDDC VSS line

* Comparator
Xcomparator CL RL CLK CMP_EN CMP CMPB VDDC VSS comparator

* CMPB dummy load
* Load CMPB exactly as the logic loads CMP (three decision latches, the code latch and their wire),
* because the symmetric RS latch has equal delays only with equal loads.
Xcmpb_load1 CMPB VSS VSS VSS VDDC VDDC cmpb_load1_q sky130_fd_sc_hd__dlxtp_1
Xcmpb_load2 CMPB VSS VSS VSS VDDC VDDC cmpb_load2_q sky130_fd_sc_hd__dlxtp_1
Xcmpb_load3 CMPB VSS VSS VSS VDDC VDDC cmpb_load3_q sky130_fd_sc_hd__dlxtp_1
Xcmpb_load4 CMPB VSS VDDC VSS VSS VDDC VDDC cmpb_load4_q sky130_fd_sc_hd__dlrtp_1
Cwcmpb_logic CMPB VSS 3f

* Output clamps
Xclamp0 CODE_INT_0 CODE_0 PG VDD VSS output_clamp
Xclamp1 CODE_INT_1 CODE_1 PG VDD VSS output_clamp
Xclamp2 CODE_INT_2 CODE_2 PG VDD VSS output_clamp
Xclamp3 CODE_INT_3 CODE_3 PG VDD VSS output_clamp
Xclamp4 VALID_INT VALID PG VDD VSS output_clamp

* Top-level wire estimates
Cwclk CLK VSS 20f
Cwcmp CMP VSS 3f
Cwcmpb CMPB VSS 3f
Cwpg PG VSS 10f
Cwpgb PGB VSS 15f

.ends alkrest
