* Well tap: ties the nwell to VDD and the substrate to VSS
.SUBCKT tap VDD VSS
.ENDS tap
