* One nfet into a two-resistor ladder with two capacitors, whose Elmore delay has a short closed form
.subckt ladder A Y VPWR VGND VPB VNB
X0 y__d A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.5 pd=2 as=0.3 ps=1.6
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.6 pd=2.2 as=0.4 ps=1.8
R0 y__d y__m 100
R1 y__m Y 200
C0 y__m VGND 1f
C1 Y VNB 2f
C2 y__m A 0.5f
.ends ladder
