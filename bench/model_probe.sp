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
* Each ACTB is held high through 1 kohm as a driver would hold it, so that the bench holds no block that has
* no layout.
Vactb_off actb_off 0 {vdd}
Rab0 actb_off actb0 1k
Rab1 actb_off actb1 1k
Rab2 actb_off actb2 1k
Rab3 actb_off actb3 1k
Rab4 actb_off actb4 1k
Rab5 actb_off actb5 1k
Rab6 actb_off actb6 1k
Rab7 actb_off actb7 1k
Rab8 actb_off actb8 1k
Rab9 actb_off actb9 1k
Rab10 actb_off actb10 1k
Rab11 actb_off actb11 1k
Rab12 actb_off actb12 1k
Rab13 actb_off actb13 1k
Rab14 actb_off actb14 1k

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
