* One nfet into two parallel paths to the output, a loop whose first moment has a short closed form
.subckt loop A Y VPWR VGND VPB VNB
X0 x A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 x Y 300
R1 x m 100
R2 m Y 200
C0 x VGND 1f
C1 m VGND 2f
C2 Y VNB 4f
C3 x m 0.5f
.ends loop
