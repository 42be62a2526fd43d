# Comparator cascode bias

The comparator's folded stage biases its PMOS cascodes from a tap of the reference resistor
string (ten rppd units of 125 um, about 0.64 MOhm at tt). With the tap three units down, the input
pair was left 0.06 V of Vds at ff, 1.08 V and 105 C (the crossing ff_hot_lv), which puts it in
triode there.

**Cause.** The cascode gate sat too low, so the folded node above the pair had no room at the low
supply and high temperature, where the pair's own Vgs is smallest.

**Fix.** The tap moved one unit up, two units down the string (commit e42dee4). The pair then
keeps 0.10 V of Vds at ff, 1.08 V and 105 C, and the PMOS current sources still keep 0.16 V at
ss_cold. The figures are the ones written beside the devices in that commit's netlist
(schematic). The crossings were run again on the final circuit (crossings note).
