* Mirror full adder: SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN)
.SUBCKT fa_mirror_2 A B CIN SUM COUT VDD VSS
* inverted carry, pull-down: A series B, or CIN series (A parallel B)
MC1N C1N A VSS VSS nfet_01v8 W=0.84 L=0.15
MC2N CON B C1N VSS nfet_01v8 W=0.84 L=0.15
MC3N C2N A VSS VSS nfet_01v8 W=0.84 L=0.15
MC4N C2N B VSS VSS nfet_01v8 W=0.84 L=0.15
MC5N CON CIN C2N VSS nfet_01v8 W=0.84 L=0.15
* inverted carry, pull-up mirrors the pull-down
MC1P C1P A VDD VDD pfet_01v8 W=0.84 L=0.15
MC2P CON B C1P VDD pfet_01v8 W=0.84 L=0.15
MC3P C2P A VDD VDD pfet_01v8 W=0.84 L=0.15
MC4P C2P B VDD VDD pfet_01v8 W=0.84 L=0.15
MC5P CON CIN C2P VDD pfet_01v8 W=0.84 L=0.15
* inverted sum, pull-down: A series B series CIN, or CON series (A parallel B parallel CIN)
MS1N S1N A VSS VSS nfet_01v8 W=0.84 L=0.15
MS2N S2N B S1N VSS nfet_01v8 W=0.84 L=0.15
MS3N SN CIN S2N VSS nfet_01v8 W=0.84 L=0.15
MS4N S3N A VSS VSS nfet_01v8 W=0.84 L=0.15
MS5N S3N B VSS VSS nfet_01v8 W=0.84 L=0.15
MS6N S3N CIN VSS VSS nfet_01v8 W=0.84 L=0.15
MS7N SN CON S3N VSS nfet_01v8 W=0.84 L=0.15
* inverted sum, pull-up mirrors the pull-down
MS1P S1P A VDD VDD pfet_01v8 W=0.84 L=0.15
MS2P S2P B S1P VDD pfet_01v8 W=0.84 L=0.15
MS3P SN CIN S2P VDD pfet_01v8 W=0.84 L=0.15
MS4P S3P A VDD VDD pfet_01v8 W=0.84 L=0.15
MS5P S3P B VDD VDD pfet_01v8 W=0.84 L=0.15
MS6P S3P CIN VDD VDD pfet_01v8 W=0.84 L=0.15
MS7P SN CON S3P VDD pfet_01v8 W=0.84 L=0.15
* output inverters
MCON COUT CON VSS VSS nfet_01v8 W=1.3 L=0.15
MCOP COUT CON VDD VDD pfet_01v8 W=2.0 L=0.15
MSUN SUM SN VSS VSS nfet_01v8 W=1.3 L=0.15
MSUP SUM SN VDD VDD pfet_01v8 W=2.0 L=0.15
.ENDS fa_mirror_2
