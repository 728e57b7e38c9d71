* Mux ports with Y held at VSS through 1 kohm, so Y never switches
.subckt stuck_mux A B S Y VDD VSS
R1 Y VSS 1k
.ends stuck_mux
