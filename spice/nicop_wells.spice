* nicop_wells: vertical PNPs of the pump's switch wells, beside the drawn core
* Every pump PMOS whose source-well junction can forward-bias injects into the substrate through a
* vertical PNP (p+ source, n-well base, substrate collector). The MOS models return that current to
* the well and the extraction draws no PNP, so the parasitic sits here, on the core's node ports,
* in every run of the macro, schematic or extracted.
.subckt nicop_wells N1 N2 N3 N4 VOUT VDD VSS

* emitter a = p+ source area of the switch and its start-up diode (or the output diode);
* collector ac, pc = the drawn n-well of that stage (estimate until the core is drawn)
xq0 VSS N1 VDD pnpMPA a=6.12p p=38u ac=300p pc=70u
xq1 VSS N2 N1 pnpMPA a=6.12p p=38u ac=300p pc=70u
xq2 VSS N3 N2 pnpMPA a=6.12p p=38u ac=300p pc=70u
xq3 VSS N4 N3 pnpMPA a=6.12p p=38u ac=300p pc=70u
xqo VSS VOUT N4 pnpMPA a=10.6p p=62.1u ac=500p pc=100u
.ends nicop_wells
