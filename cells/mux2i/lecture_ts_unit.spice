* Inverting 2:1 mux, tristate form at unit sizing, with separate n-side and p-side inner nodes
.subckt mux2i_ts A B S Y VDD VSS
* select inverter
MS0 SN S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
MS1 SN S VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
* A side
MA0 N1N A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
MA1 N1P A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
MA2 Y S N1N VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
MA3 Y SN N1P VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
* B side
MB0 N2N B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
MB1 N2P B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
MB2 Y SN N2N VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
MB3 Y S N2P VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends mux2i_ts
