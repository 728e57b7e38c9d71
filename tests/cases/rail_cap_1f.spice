* Rails joined by 1 fF and nothing else: the bench must read 1 fF and no current
.subckt railcell VDD VSS
C1 VDD VSS 1f
.ends railcell
