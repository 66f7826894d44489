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

* Cells, every weight one and every plate low
Xcell0 wl bl blb actb0 cl vdd vddl 0 bitcell
Xcell1 wl bl blb actb1 cl vdd vddl 0 bitcell
Xcell2 wl bl blb actb2 cl vdd vddl 0 bitcell
Xcell3 wl bl blb actb3 cl vdd vddl 0 bitcell
Xcell4 wl bl blb actb4 cl vdd vddl 0 bitcell
Xcell5 wl bl blb actb5 cl vdd vddl 0 bitcell
Xcell6 wl bl blb actb6 cl vdd vddl 0 bitcell
Xcell7 wl bl blb actb7 cl vdd vddl 0 bitcell
Xcell8 wl bl blb actb8 cl vdd vddl 0 bitcell
Xcell9 wl bl blb actb9 cl vdd vddl 0 bitcell
Xcell10 wl bl blb actb10 cl vdd vddl 0 bitcell
Xcell11 wl bl blb actb11 cl vdd vddl 0 bitcell
Xcell12 wl bl blb actb12 cl vdd vddl 0 bitcell
Xcell13 wl bl blb actb13 cl vdd vddl 0 bitcell
Xcell14 wl bl blb actb14 cl vdd vddl 0 bitcell
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0
+ v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0
+ v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0
+ v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)={vdd} v(xcell11.qb)=0
+ v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0

* DAC, precharge, comparator and the line wire
Xdac s3 s2 s1 s0 sh cl vddl 0 dac
Xprecharge pre cl rl vref vddc vdd 0 precharge
Xcomparator cl rl clk en cmp cmpb vddc 0 comparator
Cwcl cl 0 30f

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
