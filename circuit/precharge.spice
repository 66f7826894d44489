* Alkrest line precharge

.subckt precharge PRE CL RL VREF VDDC VDD VSS

* Gate drivers
Xpb1 preb PRE VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the second stage only
Xnb1 preb PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the second stage only
Xpb2 gate preb VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two 4 um switch gates and their dummies
Xnb2 gate preb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two 4 um switch gates and their dummies
Xpb3 gateb gate VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ dummy gates, half the switch
Xnb3 gateb gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy gates, half the switch

* Line switches
* A native device gated from VDDC keeps about 0.3 V of overdrive at 1.0 V with 1 V of body bias at ss_cold, where a transmission gate stays in weak inversion.
Xswcl CL gate VREF VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 15 LSB to 0.05 LSB in 10 ns at ss_cold
Xswrl RL gate VREF VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the CL switch

* Injection dummies
Xdmcl CL gateb CL VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the switch, takes back its channel charge
Xdmrl RL gateb RL VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the switch, takes back its channel charge

* Replica line capacitor
* Thirty units and a half unit copy the line's units in the same array, and RL's wire copies CL's, so RL
* tracks Ct over the capacitor corners.
* Its bottom plate returns to VSS through an NMOS held on, because CL's units return through their plate drivers.
* With the capacitor straight on VSS, the comparator's kickback moved CL more than RL, and the trip point on the
* lines sat 4 to 5 mV above the one with stiff inputs.
Xcrl0 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl1 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl2 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl3 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl4 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl5 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl6 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl7 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl8 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl9 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl10 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl11 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl12 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl13 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl14 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl15 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl16 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl17 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl18 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl19 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl20 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl21 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl22 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl23 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl24 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl25 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl26 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl27 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl28 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrl29 RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
Xcrlh RL rl_plate sky130_fd_pr__cap_mim_m3_1 w=2.5 l=1.175
Xrl_plate rl_plate VDDC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ brings the lines' trip point within 1.5 mV of the stiff one at every corner

.ends precharge
