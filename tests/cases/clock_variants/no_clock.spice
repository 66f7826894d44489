* comparator, extracted by Magic
.subckt comparator INP INN CLK EN OUTP OUTN VDDC VSS
X0 tail INP p VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
.ends comparator
