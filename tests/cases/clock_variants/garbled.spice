* comparator, extracted by Magic
.subckt comparator INP INN CLK EN OUTP OUTN VDDC VSS
X0 eval0 CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as w=0.42 l=0.15
.ends comparator
