* nicop_core: plate drivers and pump, the part that is drawn
.include nicop_clkbuf.spice
.include nicop_pump.spice

.subckt nicop_core CK CMP EN REG VOUT N1 N2 N3 N4 VDD VSS
xclkbuf CK CMP EN REG F1 F2 F3 F4 G1L ENB VDD VSS nicop_clkbuf
xpump F1 F2 F3 F4 G1L ENB VOUT N1 N2 N3 N4 VDD VSS nicop_pump

* plate, enable and G1L wires between the driver row and the capacitor array (estimates)
xwf1 F1 VSS cparasitic c=40f
xwf2 F2 VSS cparasitic c=40f
xwf3 F3 VSS cparasitic c=40f
xwf4 F4 VSS cparasitic c=40f
xwenb ENB VSS cparasitic c=20f
xwg1l G1L VSS cparasitic c=20f
.ends nicop_core
