# The reservoir's MIMs were too large to draw

**Seen (core layout, first DRC).** The plan and the netlist had the 40 pF reservoir as four
cap_cmim of 81.6 x 81.6 um. Each is 6,659 um2, and the kit's KLayout deck allows at most
5,625 um2 in one MIM device (MIM.g, "Max. MIM area per MIM device"). Magic's cap_cmim generator
also stops at 30 um a side by default, which hides the problem until its limits are raised.

**Fix.** The reservoir is now eight cap_cmim of 57.7 x 57.7 um (3,329 um2 each), the same
26,634 um2 in all, drawn as two rows of four under the stage capacitors. The perimeter grows from
1,306 um to 1,846 um, which the kit's model turns into about 0.1 pF more on 40 pF. The layout
script raises the generator's limits to 75 um a side, the largest square that MIM.g allows.

**Checked.** `signoff run signoff/nicop_core.toml --only drc` finds no error in the drawn
reservoir, and the partial LVS of the pump and plate drivers matches the eight capacitors.
