* Inverting 2:1 mux, tristate form: Y = !(S ? A : B)
.SUBCKT mux2i_ts_2 A B S Y VDD VSS
* select inverter
MSELN SN S VSS VSS nfet_01v8 W=1.3 L=0.15
MSELP SN S VDD VDD pfet_01v8 W=2.0 L=0.15
* A tristate inverter
MAN N1N A VSS VSS nfet_01v8 W=1.3 L=0.15
MAP N1P A VDD VDD pfet_01v8 W=2.0 L=0.15
MTAN Y S N1N VSS nfet_01v8 W=1.3 L=0.15
MTAP Y SN N1P VDD pfet_01v8 W=2.0 L=0.15
* B tristate inverter
MBN N2N B VSS VSS nfet_01v8 W=1.3 L=0.15
MBP N2P B VDD VDD pfet_01v8 W=2.0 L=0.15
MTBN Y SN N2N VSS nfet_01v8 W=1.3 L=0.15
MTBP Y S N2P VDD pfet_01v8 W=2.0 L=0.15
.ENDS mux2i_ts_2
