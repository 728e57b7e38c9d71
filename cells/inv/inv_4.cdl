* Row inverter: Y = !A, two fingers of the drive-2 device pair
.SUBCKT inv_4 A Y VDD VSS
MN1 Y A VSS VSS nfet_01v8 W=1.3 L=0.15
MN2 Y A VSS VSS nfet_01v8 W=1.3 L=0.15
MP1 Y A VDD VDD pfet_01v8 W=2.0 L=0.15
MP2 Y A VDD VDD pfet_01v8 W=2.0 L=0.15
.ENDS inv_4
