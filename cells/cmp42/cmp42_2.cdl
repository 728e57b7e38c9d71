* 4:2 compressor: SUM = X1 ^ X2 ^ X3 ^ X4 ^ CIN, CARRY = maj(X1, X2 ^ X3 ^ X4, CIN), COUT = maj(X2, X3, X4)
.SUBCKT cmp42_2 X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS
* data and select inverters
M1N X1N X1 VSS VSS nfet_01v8 W=1.3 L=0.15
M1P X1N X1 VDD VDD pfet_01v8 W=2.0 L=0.15
M2N X2N X2 VSS VSS nfet_01v8 W=1.3 L=0.15
M2P X2N X2 VDD VDD pfet_01v8 W=2.0 L=0.15
M3N X3N X3 VSS VSS nfet_01v8 W=1.3 L=0.15
M3P X3N X3 VDD VDD pfet_01v8 W=2.0 L=0.15
M4N X4N X4 VSS VSS nfet_01v8 W=1.3 L=0.15
M4P X4N X4 VDD VDD pfet_01v8 W=2.0 L=0.15
MCN CINN CIN VSS VSS nfet_01v8 W=1.3 L=0.15
MCP CINN CIN VDD VDD pfet_01v8 W=2.0 L=0.15
* Q = X3 ^ X4 = X3 ? X4N : X4
MQ1N Q X3 X4N VSS nfet_01v8 W=1.3 L=0.15
MQ1P Q X3N X4N VDD pfet_01v8 W=2.0 L=0.15
MQ2N Q X3N X4 VSS nfet_01v8 W=1.3 L=0.15
MQ2P Q X3 X4 VDD pfet_01v8 W=2.0 L=0.15
MQIN QN Q VSS VSS nfet_01v8 W=1.3 L=0.15
MQIP QN Q VDD VDD pfet_01v8 W=2.0 L=0.15
* R = X1 ^ X2 = X2 ? X1N : X1, restored as RN
MR1N R X2 X1N VSS nfet_01v8 W=1.3 L=0.15
MR1P R X2N X1N VDD pfet_01v8 W=2.0 L=0.15
MR2N R X2N X1 VSS nfet_01v8 W=1.3 L=0.15
MR2P R X2 X1 VDD pfet_01v8 W=2.0 L=0.15
MRIN RN R VSS VSS nfet_01v8 W=1.3 L=0.15
MRIP RN R VDD VDD pfet_01v8 W=2.0 L=0.15
* T = Q ^ R = Q ? RN : R, with its select inverter
MT1N T Q RN VSS nfet_01v8 W=1.3 L=0.15
MT1P T QN RN VDD pfet_01v8 W=2.0 L=0.15
MT2N T QN R VSS nfet_01v8 W=1.3 L=0.15
MT2P T Q R VDD pfet_01v8 W=2.0 L=0.15
MTIN TN T VSS VSS nfet_01v8 W=1.3 L=0.15
MTIP TN T VDD VDD pfet_01v8 W=2.0 L=0.15
* SUM mux: YS = T ? CIN : CINN
MS1N YS T CIN VSS nfet_01v8 W=1.3 L=0.15
MS1P YS TN CIN VDD pfet_01v8 W=2.0 L=0.15
MS2N YS TN CINN VSS nfet_01v8 W=1.3 L=0.15
MS2P YS T CINN VDD pfet_01v8 W=2.0 L=0.15
* CARRY mux: YC = T ? CINN : X1N
MC1N YC T CINN VSS nfet_01v8 W=1.3 L=0.15
MC1P YC TN CINN VDD pfet_01v8 W=2.0 L=0.15
MC2N YC TN X1N VSS nfet_01v8 W=1.3 L=0.15
MC2P YC T X1N VDD pfet_01v8 W=2.0 L=0.15
* COUT mux: YO = Q ? X2N : X4N
MO1N YO Q X2N VSS nfet_01v8 W=1.3 L=0.15
MO1P YO QN X2N VDD pfet_01v8 W=2.0 L=0.15
MO2N YO QN X4N VSS nfet_01v8 W=1.3 L=0.15
MO2P YO Q X4N VDD pfet_01v8 W=2.0 L=0.15
* output inverters
MSN SUM YS VSS VSS nfet_01v8 W=1.3 L=0.15
MSP SUM YS VDD VDD pfet_01v8 W=2.0 L=0.15
MKN CARRY YC VSS VSS nfet_01v8 W=1.3 L=0.15
MKP CARRY YC VDD VDD pfet_01v8 W=2.0 L=0.15
MON COUT YO VSS VSS nfet_01v8 W=1.3 L=0.15
MOP COUT YO VDD VDD pfet_01v8 W=2.0 L=0.15
.ENDS cmp42_2
