* Two-input NAND at unit sizing, whose nfet stack shares one diffusion node
.subckt nand2 A B Y VDD VSS
M0 Y A X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
M1 X B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
M2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
M3 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends nand2
