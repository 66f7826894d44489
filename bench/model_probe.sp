* Alkrest model line capacitance

.include header.spice
.include cells.spice

.param period={1000n/fclk_mhz}
.param edge=100p
.param release={1n+period/2}
.param probe_step={1n+2*period}
.param tstop={1n+3*period}

* Supplies and reference
Vsupply supply 0 {vdd}
Rvdd supply vdd 1
Rvddc supply vddc 1
Rvddl supply vddl 1
Cvddl vddl 0 10p
Vref vref_source 0 {vref}
Rref vref_source vref 50
Cref vref 0 2p

* Precharge released at the falling edge of cycle 0
Vpre pre_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
Rpre pre_source pre 1k

* Comparator held in reset
Vclock clock_source 0 {vdd}
Rclock clock_source clk 1k
Venable enable_source 0 0
Renable enable_source en 1k

* DAC at its precharge levels, trial plates high and half plate low
Vdac_low dac_low 0 0
Rs3 dac_low s3 1k
Rs2 dac_low s2 1k
Rs1 dac_low s1 1k
Rs0 dac_low s0 1k
Rsh supply sh 1k

* Word line off, bit lines precharged
Rwl wl 0 1k
Rbl bl vdd 1k
Rblb blb vdd 1k

* Activations off
Vact_off act_off 0 0
Ra0 act_off a0 1k
Ra1 act_off a1 1k
Ra2 act_off a2 1k
Ra3 act_off a3 1k
Ra4 act_off a4 1k
Ra5 act_off a5 1k
Ra6 act_off a6 1k
Ra7 act_off a7 1k
Ra8 act_off a8 1k
Ra9 act_off a9 1k
Ra10 act_off a10 1k
Ra11 act_off a11 1k
Ra12 act_off a12 1k
Ra13 act_off a13 1k
Ra14 act_off a14 1k

* Activation drivers
Xact0 a0 actb0 vddc 0 act_driver
Xact1 a1 actb1 vddc 0 act_driver
Xact2 a2 actb2 vddc 0 act_driver
Xact3 a3 actb3 vddc 0 act_driver
Xact4 a4 actb4 vddc 0 act_driver
Xact5 a5 actb5 vddc 0 act_driver
Xact6 a6 actb6 vddc 0 act_driver
Xact7 a7 actb7 vddc 0 act_driver
Xact8 a8 actb8 vddc 0 act_driver
Xact9 a9 actb9 vddc 0 act_driver
Xact10 a10 actb10 vddc 0 act_driver
Xact11 a11 actb11 vddc 0 act_driver
Xact12 a12 actb12 vddc 0 act_driver
Xact13 a13 actb13 vddc 0 act_driver
Xact14 a14 actb14 vddc 0 act_driver

* Cells, every weight one and every plate low, with the DAC and the precharge
Xline wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ actb0 actb1 actb2 actb3 actb4 actb5 actb6 actb7 actb8 actb9 actb10 actb11 actb12 actb13 actb14
+ bl blb s3 s2 s1 s0 sh pre cl rl vref vdd vddl vddc 0 line
.ic v(xline.xcell0_q)={vdd} v(xline.xcell0_qb)=0 v(xline.xcell1_q)={vdd} v(xline.xcell1_qb)=0 v(xline.xcell2_q)={vdd} v(xline.xcell2_qb)=0
+ v(xline.xcell3_q)={vdd} v(xline.xcell3_qb)=0 v(xline.xcell4_q)={vdd} v(xline.xcell4_qb)=0 v(xline.xcell5_q)={vdd} v(xline.xcell5_qb)=0
+ v(xline.xcell6_q)={vdd} v(xline.xcell6_qb)=0 v(xline.xcell7_q)={vdd} v(xline.xcell7_qb)=0 v(xline.xcell8_q)={vdd} v(xline.xcell8_qb)=0
+ v(xline.xcell9_q)={vdd} v(xline.xcell9_qb)=0 v(xline.xcell10_q)={vdd} v(xline.xcell10_qb)=0 v(xline.xcell11_q)={vdd} v(xline.xcell11_qb)=0
+ v(xline.xcell12_q)={vdd} v(xline.xcell12_qb)=0 v(xline.xcell13_q)={vdd} v(xline.xcell13_qb)=0 v(xline.xcell14_q)={vdd} v(xline.xcell14_qb)=0

* Comparator
Xcomparator cl rl clk en cmp cmpb vddc 0 comparator

* Comparator loads as in the column
Xload_p1 cmp 0 0 0 vddc vddc load_p1_q sky130_fd_sc_hd__dlxtp_1
Xload_p2 cmp 0 0 0 vddc vddc load_p2_q sky130_fd_sc_hd__dlxtp_1
Xload_p3 cmp 0 0 0 vddc vddc load_p3_q sky130_fd_sc_hd__dlxtp_1
Xload_p4 cmp 0 vddc 0 0 vddc vddc load_p4_q sky130_fd_sc_hd__dlrtp_1
Xload_n1 cmpb 0 0 0 vddc vddc load_n1_q sky130_fd_sc_hd__dlxtp_1
Xload_n2 cmpb 0 0 0 vddc vddc load_n2_q sky130_fd_sc_hd__dlxtp_1
Xload_n3 cmpb 0 0 0 vddc vddc load_n3_q sky130_fd_sc_hd__dlxtp_1
Xload_n4 cmpb 0 vddc 0 0 vddc vddc load_n4_q sky130_fd_sc_hd__dlrtp_1
Cwcmp cmp 0 6f
Cwcmpb cmpb 0 6f

* Probe capacitor stepped onto the line
* A 5 um square kit MIM, about 3.8 units, lifts the line by about 0.18 V at 1.8 V, near where the close decisions are made.
Vprobe probe_source 0 pwl(0 0 {probe_step} 0 {probe_step+edge} {vdd})
Rprobe probe_source probe_plate 100
Xprobe cl probe_plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.tran 0.1n {tstop}

.control
save v(cl) v(probe_plate)
run
rusage time

* Write the line and the probe plate for the measurement script
set wr_singlescale
set wr_vecnames
wrdata probe_waves.txt v(cl) v(probe_plate)
.endc

.end
