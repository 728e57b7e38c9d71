* Inverting 2:1 mux, transmission-gate form: Y = !(S ? A : B)
.SUBCKT mux2i_tg_2 A B S Y VDD VSS
* select inverter
MSELN SN S VSS VSS nfet_01v8 W=1.3 L=0.15
MSELP SN S VDD VDD pfet_01v8 W=2.0 L=0.15
* A inverter and its transmission gate
MAN N1 A VSS VSS nfet_01v8 W=1.3 L=0.15
MAP N1 A VDD VDD pfet_01v8 W=2.0 L=0.15
MTAN Y S N1 VSS nfet_01v8 W=1.3 L=0.15
MTAP Y SN N1 VDD pfet_01v8 W=2.0 L=0.15
* B inverter and its transmission gate
MBN N2 B VSS VSS nfet_01v8 W=1.3 L=0.15
MBP N2 B VDD VDD pfet_01v8 W=2.0 L=0.15
MTBN Y SN N2 VSS nfet_01v8 W=1.3 L=0.15
MTBP Y S N2 VDD pfet_01v8 W=2.0 L=0.15
.ENDS mux2i_tg_2
