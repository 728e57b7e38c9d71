* Tie cell: HI = 1 through a pfet gated by LO, LO = 0 through an nfet gated by HI
.SUBCKT tiehl HI LO VDD VSS
MN LO HI VSS VSS nfet_01v8 W=1.3 L=0.15
MP HI LO VDD VDD pfet_01v8 W=2.0 L=0.15
.ENDS tiehl
