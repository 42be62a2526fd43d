# The logic row of the drawn core

**Drawn.** The logic of nicop_clkbuf now sits in a row above the plate drivers, in
layout/nicop_core.tcl. The 29 kit cells (28 of the netlist and one fill_1) come from the kit's
GDS, read with `gds readonly true`, in one row that shares their VDD and VSS rails. nicop_dffr is
its own Magic cell of 20 generated 0.5/0.13 um devices, placed six times in a second row with the
four rhigh delays and their 7 x 7 um MIMs. A channel of Metal3 tracks under the cells leads to
the plate drivers and to the ports CK, CMP, EN and REG on the left edge, and a second channel
between the rows leads to the flip-flops and the delays. Each net's track is given by hand in the
script, and `route` stops the script if two nets would share a stretch of track.
`make layout` adds EXTBlock and nSD over each rhigh after Magic writes the GDS
(layout/rhigh_layers.py).

**The flip-flop's 0.5 um devices failed M2.b.** At w = 0.5 um the generator's gate via leaves its
Metal2 pad 0.12 um from the source and drain Metal2 (M2.b asks 0.21 um). We draw these devices
without the generator's vias and take every terminal up from Metal1 with our own via stacks. The
gate leaves on Metal1 to a column 0.8 um beside the device. The unused gate contact gets a Metal1
stub for the Metal1 minimum area (M1.d).

**Other mends.**

| seen | cause | fix |
|---|---|---|
| LVS: one NMOS gate apart from VDD | xcn1's gate met the well ring of F1's driver at its old height, which fell with the shorter plate PMOS | the gate's Metal2 now ends on the ring's new bottom side |
| TM1.a at each delay MIM | the TopMetal1 strap to the resistor met the via pad in an inner corner about 1.5 um across | the strap covers the whole pad |
| M2.d at the resistor ends | the generator's rhigh terminal pads are 0.13 um2 | a 0.36 x 0.5 um Metal2 patch on each |
| V1.c at REG and the two buffer outputs | the via sat where those Metal1 pins narrow to 0.19 um | taken 0.8 um higher on the same pin |

**Checked** (layout of commit b637a65, `signoff run signoff/nicop_core.toml --only
drc,lvs,pex`, drawn and extracted): DRC has no error, LVS matches the whole nicop_core netlist,
and the C-only extraction gives nicop_core.wiring_fF = 1342.9. The flip-flop alone (scratch
configuration outside the project) was DRC clean and matched nicop_dffr. `make rules` finds the
farthest N+ 7.7 um from a substrate tie and no wide-line space under its limit. The core bench
was not run on this layout.

**Kick cells and capacitors.** The three turn-off kick cells came later. xk1 and xk3 sit right
after xx3, so the a1 track only grows by two pins, and xk2 sits at the row's right end. Every
track of the lower channel is taken between x = 105 and 124 um, so K1 runs on a twelfth track
under the cells' VSS rail. Each 5 x 5 um kick MIM sits right of its stage's gate inverter. Its
top plate is taken down by a via stack to the switch gate's Metal3 wire, and its bottom plate
goes on Metal5 to a Metal4 drop from the channel at x + 32 um. Stage 3's capacitor lies over the
output diode, and the extraction gives K3 1.1 fF to VOUT there. Checked on the layout of commit
121f8cc with `signoff run signoff/nicop_core.toml --only drc,lvs,pex`: DRC has no error, LVS
matches, and the extraction gives nicop_core.wiring_fF = 1376.4 with each kick capacitor's top
plate on its switch gate. `make rules` still finds the farthest N+ 7.7 um from a tie and no
wide-line space under its limit. No bench was run on this layout.

**Size.** The macro is 251.5 x 228.7 um (57,518 um2), against 251.5 x 199 um (50,086 um2)
before the row. The logic takes the top 29.7 um over the whole width, though the cells use only
x = 100 to 150 um and the flip-flops and delays x = 14 to 195 um.
