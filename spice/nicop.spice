* nicop: regulated 2.5 V charge-pump macro, top level

.include nicop_tmux.spice
.include nicop_core.spice
.include nicop_wells.spice
.include nicop_div.spice
.include nicop_cmp.spice

.subckt nicop VDD VSS EN CLK TCLK TM VREF VOUT ATEST REG

* clock select and test mux
xtmux CLK TCLK TM EN TAPT ATEST CK VDD VSS nicop_tmux

* pump core with its clock buffers
xcore CK CMP EN REG VOUT N1 N2 N3 N4 VDD VSS nicop_core
xwells N1 N2 N3 N4 VOUT VDD VSS nicop_wells

* regulation divider and comparator
xdivreg VOUT TAP VSS nicop_div
xcmp TAP VREF EN CMP VDD VSS nicop_cmp

* test divider
* its own unit, so the tester's 20 pF never loads the regulation loop
xdivtest VOUT TAPT VSS nicop_div

* wire loads, estimated for a 250 um macro
xwck CK VSS cparasitic c=30f
xwcmp CMP VSS cparasitic c=20f
xwtap TAP VSS cparasitic c=10f
xwtapt TAPT VSS cparasitic c=30f
xwvout VOUT VSS cparasitic c=150f
xwreg REG VSS cparasitic c=20f
xwen EN VSS cparasitic c=40f
xwvref VREF VSS cparasitic c=20f

.ends nicop
