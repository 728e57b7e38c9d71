* A minimum inverter behind 100 kohm and 3.5 fF: Y settles about 1.9 ns after an edge
.subckt slow_1 A Y VDD VSS
X0 n A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
R1 n Y 100k
C1 Y VSS 3.5f
.ends slow_1
