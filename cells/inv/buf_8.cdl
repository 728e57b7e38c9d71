* Select buffer: X = A, a two-finger first stage and a four-finger output stage
.SUBCKT buf_8 A X VDD VSS
* first stage
MN1 N A VSS VSS nfet_01v8 W=1.3 L=0.15
MN2 N A VSS VSS nfet_01v8 W=1.3 L=0.15
MP1 N A VDD VDD pfet_01v8 W=2.0 L=0.15
MP2 N A VDD VDD pfet_01v8 W=2.0 L=0.15
* output stage
MXN1 X N VSS VSS nfet_01v8 W=1.3 L=0.15
MXN2 X N VSS VSS nfet_01v8 W=1.3 L=0.15
MXN3 X N VSS VSS nfet_01v8 W=1.3 L=0.15
MXN4 X N VSS VSS nfet_01v8 W=1.3 L=0.15
MXP1 X N VDD VDD pfet_01v8 W=2.0 L=0.15
MXP2 X N VDD VDD pfet_01v8 W=2.0 L=0.15
MXP3 X N VDD VDD pfet_01v8 W=2.0 L=0.15
MXP4 X N VDD VDD pfet_01v8 W=2.0 L=0.15
.ENDS buf_8
