* Inverter at unit sizing with a pull-up line cut short
.subckt inverter A Y VDD VSS
M0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
M1 Y A VDD
.ends inverter
