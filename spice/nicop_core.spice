* nicop_core: plate drivers and pump, the part that is drawn
.include nicop_clkbuf.spice
.include nicop_pump.spice

.subckt nicop_core CK CMP EN REG VOUT N1 N2 N3 N4 VDD VSS
xclkbuf CK CMP EN REG F1 F2 F3 F4 G1L K1 K2 K3 ENB VDD VSS nicop_clkbuf
xpump F1 F2 F3 F4 G1L K1 K2 K3 ENB VOUT N1 N2 N3 N4 VDD VSS nicop_pump
.ends nicop_core
