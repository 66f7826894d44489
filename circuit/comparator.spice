* Alkrest comparator

.subckt comparator INP INN CLK EN OUTP OUTN VDDC VSS

* Output loads
* In the column OUTP (CMP) drives three decision latches and the code latch with 6 fF of wire, and
* OUTN (CMPB) drives a dummy of the same cells and wire. The offset, delay and noise benches load both
* outputs in that way. The symmetric RS latch has equal delays only with equal loads, and the dummy
* costs 0.06 pJ a conversion at tt, against unequal delays in the column without it.

* Enable inverter
Xen_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one NOR input
Xen_p enb EN VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS for equal edges

* Latch clock, EN AND NOT CLK
* Put the CLK device next to the output so that the falling CLK edge meets a precharged stack.
Xnor_n1 eval0 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the falling edge of eval0 only starts the reset
Xnor_n2 eval0 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as its partner
Xnor_p1 nor_stack enb VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series, so four times the NMOS
Xnor_p2 eval0 CLK nor_stack VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ same as its partner

* Clock buffer
Xbuf1_n evalb eval0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fan-out near 2 into the final buffer
Xbuf1_p evalb eval0 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS
Xbuf2_n eval evalb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lowers eval to start the reset, which has the whole half period
Xbuf2_p eval evalb VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ raises the tail and reset gates, about 15 fF; 1.5 um saved 3 fJ an evaluation but lost codes at sf_cold

* Tail switch
Xtail tail eval VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 13, enough that the tail drop leaves the pair its overdrive; 3 um cost 7 fJ more an evaluation for 0.08 ns less at ss_cold

* Input pair
Xin_p p INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ WL 4 um2 for 2.4 mV pair sigma, gm/ID 6 to 9 at 1.0 V common mode
Xin_n q INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as its partner

* Input pair end dummies
* The drawn pair has a dummy finger at each row end with its gate and outer diffusion on VSS, and LVS
* keeps such a device, so each is listed here. They stay off and load p and q alike.
Xdummy_p1 p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as one pair finger, at the left end of the p row
Xdummy_p2 p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at the right end of the p row
Xdummy_q1 q VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the p side
Xdummy_q2 q VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the p side

* NMOS latch pair
Xlatch_nx x y p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ WL 0.6 um2, its offset divided by the pair's gain
Xlatch_ny y x q VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its partner

* PMOS latch pair
Xlatch_px x y VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ WL 0.6 um2, restores the losing side
Xlatch_py y x VDDC VDDC sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its partner

* Reset switches
Xreset_x x eval VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, resets x well within the reset half period
Xreset_y y eval VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as its partner
Xreset_p p eval VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears the pair's drains, so no memory of the last decision, also at sf_cold
Xreset_q q eval VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as its partner

* Latch output inverters
* Load x and y with these inverters alone. Their outputs return low on every reset, so the load
* on x and y does not depend on the last decision and gives the comparator no hysteresis.
Xinv_xn xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on x
Xinv_xp xb x VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS
Xinv_yn yb y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the x side
Xinv_yp yb y VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the x side

* Set and reset drivers
Xinv_xbn xbb xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one output PMOS
Xinv_xbp xbb xb VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS
Xinv_ybn ybb yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the x side
Xinv_ybp ybb yb VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the x side

* OUTP drivers
Xoutp_up OUTP xbb VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the logic load and wire, about 20 fF, in under 100 ps
Xoutp_dn OUTP yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS for equal edges

* OUTP keepers
Xkeep_pu1 keep_pu yb VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, yields to the drivers
Xkeep_pu2 OUTP OUTN keep_pu VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xkeep_pd1 OUTP xbb keep_pd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, off as soon as xbb falls
Xkeep_pd2 keep_pd OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* OUTN drivers
Xoutn_up OUTN ybb VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as OUTP
Xoutn_dn OUTN xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as OUTP

* OUTN keepers
Xkeep_nu1 keep_nu xb VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as OUTP
Xkeep_nu2 OUTN OUTP keep_nu VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as OUTP
Xkeep_nd1 OUTN ybb keep_nd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as OUTP
Xkeep_nd2 keep_nd OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as OUTP

.ends comparator
