* Half adder: SUM = A ^ B, COUT = A & B
.SUBCKT ha_2 A B SUM COUT VDD VSS
* NAND2 of A and B
MNAN N1 A VSS VSS nfet_01v8 W=0.84 L=0.15
MNBN NAND B N1 VSS nfet_01v8 W=0.84 L=0.15
MNAP NAND A VDD VDD pfet_01v8 W=0.84 L=0.15
MNBP NAND B VDD VDD pfet_01v8 W=0.84 L=0.15
* COUT inverter
MCN COUT NAND VSS VSS nfet_01v8 W=1.3 L=0.15
MCP COUT NAND VDD VDD pfet_01v8 W=2.0 L=0.15
* OAI21: XNOR = !(NAND & (A | B))
MXNN XNOR NAND N2 VSS nfet_01v8 W=0.84 L=0.15
MXAN N2 A VSS VSS nfet_01v8 W=0.84 L=0.15
MXBN N2 B VSS VSS nfet_01v8 W=0.84 L=0.15
MXNP XNOR NAND VDD VDD pfet_01v8 W=0.84 L=0.15
MXAP P1 A VDD VDD pfet_01v8 W=0.84 L=0.15
MXBP XNOR B P1 VDD pfet_01v8 W=0.84 L=0.15
* SUM inverter
MSN SUM XNOR VSS VSS nfet_01v8 W=1.3 L=0.15
MSP SUM XNOR VDD VDD pfet_01v8 W=2.0 L=0.15
.ENDS ha_2
