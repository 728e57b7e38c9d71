* Inverter whose pull-up gate is tied to VSS, so the output is joined to both rails once A is high
.subckt fight A Y VDD VSS
M0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
M1 Y VSS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends fight
