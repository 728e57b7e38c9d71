* Transmission-gate full adder: SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN)
.SUBCKT fa_tg_2 A B CIN SUM COUT VDD VSS
* data inverters
MAN AN A VSS VSS nfet_01v8 W=1.3 L=0.15
MAP AN A VDD VDD pfet_01v8 W=2.0 L=0.15
MCN CINN CIN VSS VSS nfet_01v8 W=1.3 L=0.15
MCP CINN CIN VDD VDD pfet_01v8 W=2.0 L=0.15
* XOR mux: P = B ? AN : A, with its select inverter
MBN BN B VSS VSS nfet_01v8 W=1.3 L=0.15
MBP BN B VDD VDD pfet_01v8 W=2.0 L=0.15
MX1N P BN A VSS nfet_01v8 W=1.3 L=0.15
MX1P P B A VDD pfet_01v8 W=2.0 L=0.15
MX2N P B AN VSS nfet_01v8 W=1.3 L=0.15
MX2P P BN AN VDD pfet_01v8 W=2.0 L=0.15
* SUM mux: YS = P ? CIN : CINN, with its select inverter
MP1N PN1 P VSS VSS nfet_01v8 W=1.3 L=0.15
MP1P PN1 P VDD VDD pfet_01v8 W=2.0 L=0.15
MS1N YS P CIN VSS nfet_01v8 W=1.3 L=0.15
MS1P YS PN1 CIN VDD pfet_01v8 W=2.0 L=0.15
MS2N YS PN1 CINN VSS nfet_01v8 W=1.3 L=0.15
MS2P YS P CINN VDD pfet_01v8 W=2.0 L=0.15
* COUT mux: YC = P ? CINN : AN, with its select inverter
MP2N PN2 P VSS VSS nfet_01v8 W=1.3 L=0.15
MP2P PN2 P VDD VDD pfet_01v8 W=2.0 L=0.15
MC1N YC P CINN VSS nfet_01v8 W=1.3 L=0.15
MC1P YC PN2 CINN VDD pfet_01v8 W=2.0 L=0.15
MC2N YC PN2 AN VSS nfet_01v8 W=1.3 L=0.15
MC2P YC P AN VDD pfet_01v8 W=2.0 L=0.15
* output inverters
MSN SUM YS VSS VSS nfet_01v8 W=1.3 L=0.15
MSP SUM YS VDD VDD pfet_01v8 W=2.0 L=0.15
MON COUT YC VSS VSS nfet_01v8 W=1.3 L=0.15
MOP COUT YC VDD VDD pfet_01v8 W=2.0 L=0.15
.ENDS fa_tg_2
