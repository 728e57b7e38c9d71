* Inverting mux in the form that signoff extract writes: 9 data-path devices (a folded A nfet), 2 in the select inverter
.subckt muxcase A B S Y VDD VSS
X0 VDD__t1 B__t1 n2__a_1 VDD__t2 sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.56 as=0.54 ps=2.54 w=2 l=0.15
X1 n1__a_2 A VDD__t3 VDD__t3 sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 VSS S sn__a_3 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
X3 n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
X4 n2 sn Y VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
X5 Y sn__a_9 n1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X6 VDD S sn VDD sky130_fd_pr__pfet_01v8
+ w=2 l=0.15
X7 n2 S Y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X8 Y S n1 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
X10 n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 VSS B n2 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
Rw0 Y Y__t1 205.5
C0 Y VSS 1.2e-15
.ends muxcase
