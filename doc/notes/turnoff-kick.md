# The switches' turn-off kick

**Seen.** At the slow corner the unregulated output was short (vopen 2.155 V at ss_cold on the
extracted core, 2.377 V on the schematic, against 2.75 V), and clocked without a stop from 0 V the
extracted pump peaked near 2.44 V and then collapsed, so the regulated macro lost regulation
after its first burst at ss_cold (design note on the regulation at ss_cold). The cause is in the
design note on switch 1's drive: each switch's gate is lifted to the node after it by a pull-up
PMOS whose only drive is the difference between the two nodes, and at ss_cold that difference
sits at the hv PMOS threshold, so switch k conducts backwards from node k+1 when the next plate
rises. Six attempts on the sizes of the switches and their inverters did not move it.

**Fix.** Switches 1 to 3 each get a turn-off kick that does not depend on node differences. A
kit cell in the logic row copies the pre-driver of plate k (xk1 and xk2 are inverters on a1 and
a2, like x1 and x2; xk3 is a NAND on a1 and a1_d, like x3), and drives a 5 um MIM (about 40 fF)
whose top plate is switch k's gate. The copy rises a plate's fall time before plate k falls and
lifts the gate by a good part of a volt, so the switch is off before plate k+1 rises; when plate
k rises again the falling kick helps the pull-down turn the switch on. The gate inverter still
sets the gate's levels every half period, so the kick leaves no drift. Switch 0 keeps its drive
from F2, which gives its pull-up all of node 1.

The plan was reviewed once before it was built, on a pump deck written from the plan's text
(not the project's netlist). That review's runs chose the variant and the size: at ss_cold,
1.08 V and -40 C its deck gave 2.35 V without a kick, 3.16 V with the kick taken from the plate
itself, 3.31 V from a copy of the pre-driver, and with the plate variant 3.21 V at 5 um, 3.16 V at
7 um and 2.89 V at 14 um. A larger kick capacitor lifts the gate further but moves more charge
back down the chain each cycle, since the gate swings from node k+1 to node k-1. A shorter
non-overlap gap gave nothing (3.156 V against 3.164 V) and was not taken.

**Operating point.** With the kicks in, the decks that start near regulation from .ic (core,
atest, modes, the model's hold runs, the datasheet's charge-control runs) found no operating
point at ss_cold: gmin and source stepping failed and the transient start put VOUT at -0.63 V.
Each first set the three kicked gates to the node after them, as the plates-low state leaves
them, and the operating point converged (VOUT at 2.70 V) in the core bench.

**Those initial conditions then broke two benches in CI.** In the CI run of commit 08a8e22 every
atest run stopped on ".ic syntax error" and the model bench's hold runs on an ngspice error. signoff
maps a schematic probe name such as xcore.xpump.g1 to the extracted core's label (xpump_g1) only
where the core is the deck's own top-level instance, as in the core bench, and not inside the
macro (xdut.xcore...) or in a command bench's own decks. The atest deck's operating point converges
without the gate conditions at every corner and in every mismatch sample (operating-point-only
copies of the CI run's decks, extracted), so they were dropped there and in modes; the model bench
writes the label's name when its netlist is the extracted one, since its hold runs at ss_cold and
ff_cold do need them. The CI run of 32b7028 ran both benches through.

**Results, single runs on the kick's first commit with its layout (52bc9bc).**

| run | before | with the kick |
|---|---|---|
| core at ss_cold, vopen, schematic | 2.377 V | 3.021 V |
| core at ss_cold, vopen, extracted | 2.155 V | 3.020 V |
| core at ss_hot, vopen, extracted | 2.771 V | 3.005 V |
| core at tt, vopen, schematic | | 3.367 V |
| core at ff_cold, vopen, schematic | | 3.708 V |
| core at ss_cold, largest source-to-well forward bias, schematic | 0.795 V | 0.634 V |
| reg at ss_cold, schematic: start-up, lowest VOUT, bursts in the 5 uA window | | 7.85 us, 2.455 V, 3 |
| reg at ss_cold, extracted (CI runs of ea9ce1d and 32b7028): start-up, lowest VOUT, bursts | 8.75 us, 2.275 V, none after the first | 8.00 us, 2.456 V, 3 |
| reg at ss_cold, schematic: ripple, idd, ipeak | | 66.2 mV, 60.3 uA, 0.453 mA |
| reg at ff_cold, schematic: ripple, ipeak, vnode_max | | 78.8 mV, 1.493 mA, 3.212 V |

The "before" figures on the extracted core are from the CI run of ea9ce1d; the schematic ones at
ss_cold (2.377 V and 0.795 V) from a single core run of commit 73b28c9 on the same day. The CI runs
of 08a8e22 and 32b7028 give every corner (README).

**Not done.** The kick drivers draw from VDD directly, not through a charge-control PMOS: each
moves about 50 fC an edge into a 5 um MIM, against about 2.4 pC for a stage plate, and the review
deck put its share of the peak supply current at about 0.1 mA at ff. The vertical PNP that the
pull-up's drain junction forms when a gate rises above its well is not modelled in the schematic's
MOS devices; the core bench prints the largest such forward bias (fwd_bias_max), which fell with
the kick.

## The pull-up drains over their wells

**Seen.** The design review of the built macro found that the kick lifts each switch gate above the
well of its gate-inverter PMOS (the node after the switch), so that PMOS's drain junction is forward
biased and forms a vertical PNP into the substrate, which nicop_wells does not carry.

**Measured.** A scratch copy of the core bench at ff_hot (extracted core, commit 086c4ae's circuit),
with a pnpMPA added inside the core on each of the four pull-up drains (emitter the drawn drain,
1.36 um2 and 8.68 um; a share of the well as collector), gave a gate-over-well bias of at most
0.455 V over the window and a mean collector current between -3 and +1 nA on each, most of it the
displacement current of the well's swing. The same PNP alone at ff's HBT corner and 105 C carries
4.2 nA at 0.45 V, 47 nA at 0.53 V and 0.97 uA at 0.63 V (0.9 pA to 9 pA at -40 C), and the bias
lasts a few ns of each 50 ns period.

**What stands.** The drains get no PNP: at ff_hot their substrate current is tens of nA for a few ns
a cycle at most, against the 5 uA load and the switch wells' own PNPs. Adding them would have put
four ports on the drawn core for no figure that moves. The core bench now prints gate_fwd_max
apart from fwd_bias_max at every corner, so a change that drives the gates further over their
wells shows.
