* Alkrest model line step

.include header.spice
.include cells.spice

.param period={1000n/fclk_mhz}
.param edge=100p
.param release={1n+period/2}
.param first_row={1n+2*period}
.param tstop={1n+16.6*period}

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

* Activations, one more row at each rising edge from cycle 2
Va0 a0_source 0 pwl(0 0 {first_row+0*period} 0 {first_row+0*period+edge} {vdd})
Va1 a1_source 0 pwl(0 0 {first_row+1*period} 0 {first_row+1*period+edge} {vdd})
Va2 a2_source 0 pwl(0 0 {first_row+2*period} 0 {first_row+2*period+edge} {vdd})
Va3 a3_source 0 pwl(0 0 {first_row+3*period} 0 {first_row+3*period+edge} {vdd})
Va4 a4_source 0 pwl(0 0 {first_row+4*period} 0 {first_row+4*period+edge} {vdd})
Va5 a5_source 0 pwl(0 0 {first_row+5*period} 0 {first_row+5*period+edge} {vdd})
Va6 a6_source 0 pwl(0 0 {first_row+6*period} 0 {first_row+6*period+edge} {vdd})
Va7 a7_source 0 pwl(0 0 {first_row+7*period} 0 {first_row+7*period+edge} {vdd})
Va8 a8_source 0 pwl(0 0 {first_row+8*period} 0 {first_row+8*period+edge} {vdd})
Va9 a9_source 0 pwl(0 0 {first_row+9*period} 0 {first_row+9*period+edge} {vdd})
Va10 a10_source 0 pwl(0 0 {first_row+10*period} 0 {first_row+10*period+edge} {vdd})
Va11 a11_source 0 pwl(0 0 {first_row+11*period} 0 {first_row+11*period+edge} {vdd})
Va12 a12_source 0 pwl(0 0 {first_row+12*period} 0 {first_row+12*period+edge} {vdd})
Va13 a13_source 0 pwl(0 0 {first_row+13*period} 0 {first_row+13*period+edge} {vdd})
Va14 a14_source 0 pwl(0 0 {first_row+14*period} 0 {first_row+14*period+edge} {vdd})
Ra0 a0_source a0 1k
Ra1 a1_source a1 1k
Ra2 a2_source a2 1k
Ra3 a3_source a3 1k
Ra4 a4_source a4 1k
Ra5 a5_source a5 1k
Ra6 a6_source a6 1k
Ra7 a7_source a7 1k
Ra8 a8_source a8 1k
Ra9 a9_source a9 1k
Ra10 a10_source a10 1k
Ra11 a11_source a11 1k
Ra12 a12_source a12 1k
Ra13 a13_source a13 1k
Ra14 a14_source a14 1k

* Activation inputs of the line
* Each ACTB is the complement of its activation, driven through 1 kohm as a driver would, so that the bench
* holds no block that has no layout.
Vab0 ab0_source 0 pwl(0 {vdd} {first_row+0*period} {vdd} {first_row+0*period+edge} 0)
Vab1 ab1_source 0 pwl(0 {vdd} {first_row+1*period} {vdd} {first_row+1*period+edge} 0)
Vab2 ab2_source 0 pwl(0 {vdd} {first_row+2*period} {vdd} {first_row+2*period+edge} 0)
Vab3 ab3_source 0 pwl(0 {vdd} {first_row+3*period} {vdd} {first_row+3*period+edge} 0)
Vab4 ab4_source 0 pwl(0 {vdd} {first_row+4*period} {vdd} {first_row+4*period+edge} 0)
Vab5 ab5_source 0 pwl(0 {vdd} {first_row+5*period} {vdd} {first_row+5*period+edge} 0)
Vab6 ab6_source 0 pwl(0 {vdd} {first_row+6*period} {vdd} {first_row+6*period+edge} 0)
Vab7 ab7_source 0 pwl(0 {vdd} {first_row+7*period} {vdd} {first_row+7*period+edge} 0)
Vab8 ab8_source 0 pwl(0 {vdd} {first_row+8*period} {vdd} {first_row+8*period+edge} 0)
Vab9 ab9_source 0 pwl(0 {vdd} {first_row+9*period} {vdd} {first_row+9*period+edge} 0)
Vab10 ab10_source 0 pwl(0 {vdd} {first_row+10*period} {vdd} {first_row+10*period+edge} 0)
Vab11 ab11_source 0 pwl(0 {vdd} {first_row+11*period} {vdd} {first_row+11*period+edge} 0)
Vab12 ab12_source 0 pwl(0 {vdd} {first_row+12*period} {vdd} {first_row+12*period+edge} 0)
Vab13 ab13_source 0 pwl(0 {vdd} {first_row+13*period} {vdd} {first_row+13*period+edge} 0)
Vab14 ab14_source 0 pwl(0 {vdd} {first_row+14*period} {vdd} {first_row+14*period+edge} 0)
Rab0 ab0_source actb0 1k
Rab1 ab1_source actb1 1k
Rab2 ab2_source actb2 1k
Rab3 ab3_source actb3 1k
Rab4 ab4_source actb4 1k
Rab5 ab5_source actb5 1k
Rab6 ab6_source actb6 1k
Rab7 ab7_source actb7 1k
Rab8 ab8_source actb8 1k
Rab9 ab9_source actb9 1k
Rab10 ab10_source actb10 1k
Rab11 ab11_source actb11 1k
Rab12 ab12_source actb12 1k
Rab13 ab13_source actb13 1k
Rab14 ab14_source actb14 1k

* Cells, every weight one, with the DAC and the precharge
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

.tran 0.1n {tstop}

.control
save v(cl) v(rl) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(a10) v(a11) v(a12) v(a13) v(a14)
run
rusage time

* Write the line and the activations for the measurement script
set wr_singlescale
set wr_vecnames
wrdata line_waves.txt v(cl) v(rl) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9) v(a10) v(a11) v(a12) v(a13) v(a14)
.endc

.end
