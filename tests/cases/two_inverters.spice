* Two inverters on one input, 1 fF inside Y1 and 3 fF inside Y2, 1 Mohm from VDD to VSS
* Each pull-up conducts only below A = 0.6 V and each pull-down only above 1.2 V, so no
* current crosses from VDD to VSS through an output. They are 5 kohm at full drive, so that
* an output edge spans many time steps, because meas integ reads a sharp current edge short.
.subckt two_inv A Y1 Y2 VDD VSS
Bup1 VDD Y1 I = v(VDD,Y1) * max(0.6 - v(A,VSS), 0) / 3k
Bdown1 Y1 VSS I = v(Y1,VSS) * max(v(A,VSS) - 1.2, 0) / 3k
Cin1 Y1 VSS 1f
Bup2 VDD Y2 I = v(VDD,Y2) * max(0.6 - v(A,VSS), 0) / 3k
Bdown2 Y2 VSS I = v(Y2,VSS) * max(v(A,VSS) - 1.2, 0) / 3k
Cin2 Y2 VSS 3f
Rleak VDD VSS 1meg
.ends two_inv
