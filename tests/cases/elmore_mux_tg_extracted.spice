* Inverting 2:1 mux, transmission-gate form as the extractor writes it, with a strap resistor between the N1 pieces
.subckt mux2i_tg A B S Y VDD VSS
X0 sn S VSS__t1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 pd=1.82 as=0.17 ps=1.82
X1 sn S VDD__t1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 pd=2.52 as=0.26 ps=2.52
X2 n1__n A VSS__t1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 pd=0.95 as=0.17 ps=1.82
X3 n1__p A VDD__t1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 pd=1.3 as=0.26 ps=2.52
X4 Y__t1 S n1__n VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 pd=0.95 as=0.1 ps=0.95
X5 Y__t2 sn__g1 n1__p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 pd=1.3 as=0.15 ps=1.3
X6 n2__n B VSS__t1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 pd=0.95 as=0.17 ps=1.82
X7 n2__p B VDD__t1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 pd=1.3 as=0.26 ps=2.52
X8 Y__t1 sn__g2 n2__n VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 pd=0.95 as=0.1 ps=0.95
X9 Y__t2 S n2__p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.15 pd=1.3 as=0.15 ps=1.3
R0 Y Y__t1 120
R1 Y Y__t2 150
R2 VSS VSS__t1 15
R3 VDD VDD__t1 15
R4 SN sn__g1 40
R5 SN sn__g2 40
Rs1 n1__n n1__p 60
Rs2 n2__n n2__p 60
C0 Y VSS 0.6f
C1 Y__t1 VSS 0.2f
C2 Y__t2 VSS 0.2f
C3 sn VSS 0.3f $ **FLOATING
C4 Y n1__p 0.1f
Cs1n n1__n VSS 0.15f
Cs1p n1__p VSS 0.15f
Cs2n n2__n VSS 0.15f
Cs2p n2__p VSS 0.15f
.ends mux2i_tg
