* comparator, extracted by Magic
.subckt comparator INP INN CLK EN OUTP OUTN VDDC VSS
X0 tail INP p VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X1 VDDC evalb eval VDDC sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.165 ps=1.33 w=1 l=0.15
X2 eval evalb VDDC VDDC sky130_fd_pr__pfet_01v8 ad=0.165 pd=1.33 as=0.29 ps=2.58 w=1 l=0.15
X3 VDDC eval p VDDC sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 enb EN VDDC VDDC sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X5 enb EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 eval0 CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0693 ps=0.75 w=0.42 l=0.15
X7 eval0 enb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0693 ps=0.75 w=0.42 l=0.15
X8 evalb eval0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0693 ps=0.75 w=0.42 l=0.15
X9 p p p VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=3.42 ps=28 w=2 l=0.5
Cw0 CLK EN 9.865e-17
.ends comparator
