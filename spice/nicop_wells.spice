* nicop_wells: vertical PNPs of the pump's switch wells, beside the drawn core
* Every pump PMOS whose source-well junction can forward-bias injects into the substrate through a
* vertical PNP (p+ source, n-well base, substrate collector). The MOS models return that current to
* the well and the extraction draws no PNP, so the parasitic sits here, on the core's node ports,
* in every run of the macro, schematic or extracted.
.subckt nicop_wells N1 N2 N3 N4 VOUT VDD VSS

* emitter a, p = the drawn p+ source on the input side (switch and start-up diode, or the output
* diode); collector ac, pc = the drawn n-well of that stage, as layout/nicop_core.tcl draws them
xq0 VSS N1 VDD pnpMPA a=3.72p p=21.4u ac=171.36p pc=52.4u
xq1 VSS N2 N1 pnpMPA a=3.72p p=21.4u ac=171.36p pc=52.4u
xq2 VSS N3 N2 pnpMPA a=3.72p p=21.4u ac=171.36p pc=52.4u
xq3 VSS N4 N3 pnpMPA a=3.72p p=21.4u ac=171.36p pc=52.4u
xqo VSS VOUT N4 pnpMPA a=7.6p p=41.5u ac=128.48p pc=46.8u
.ends nicop_wells
