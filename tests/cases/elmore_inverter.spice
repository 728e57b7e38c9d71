* Inverter at unit sizing
.subckt inverter A Y VDD VSS
M0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
M1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends inverter
.end
