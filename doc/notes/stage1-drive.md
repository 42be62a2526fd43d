# The pump's switches got too little gate drive

**Seen.** reg deck at tt, schematic (the first circuit, before commit 1931a78), run to 13 us with the pump nodes written out: VOUT
passed 2.39 V at 10 us but climbed only about 35 mV/us from there. The core bench (CMP held low)
showed the opposite trend above it: from 2.5 V its VOUT climbed faster the higher it got. The pump
got stronger as its nodes rose, the sign of charge-transfer switches that only get gate drive at
high node voltages. At ss_cold and ss_hot it never reached 2.40 V.

**Cause 1: switch 1's gate inverter.** Switch 1 (node 1 to node 2) was driven by an inverter whose
NMOS source sat on VDD, the "node 0" of the chain. Node 1 only reached about 2.05 V when F1 was
high, so that NMOS saw about 0.85 V of Vgs with 1.2 V of source-body bias (threshold about 0.8 V
at tt, 0.92 V at ss_cold, from a DC sweep of the kit's sg13_hv_nmos at 4/0.45 um): switch 1 stayed
nearly off and stage 1 ran as its start-up diode.

**Cause 2: switch gates left low through the non-overlap gap.** Waveforms of the core with VOUT
held at 2.75 V (scratch decks outside the project, 6 us, last microsecond read) showed, at
ss_hot, every node far below its ideal level (node 1 only 1.3 to 1.5 V high, node 2 falling to
0.5 V), a supply current of 98 uA and almost no output: charge ran round in circles. When F1 fell,
switch 1's gate stayed near 0.3 V through the gap, because its 1 um pull-up PMOS only turns on once
node 2 is a threshold above node 1, and with the nodes compressed that difference is only about
0.8 V. When F2 then rose, switch 1 ran backwards from node 2 into node 1 until the weak pull-up
caught up. The same holds, less strongly, for the other switches.

**Attempts, each with the core held at 2.75 V, 5 uA being what VOUT needs plus about 2.8 uA for
the two dividers (output current over the last microsecond; 2.5 us runs at tt, 6 us runs at the
slow corners, each from .ic with the pump nodes spread below VOUT):**

| attempt | tt | ss_hot | ss_cold |
|---|---|---|---|
| first cut (switch 1's NMOS on VDD, 1 um pull-ups) | 7.45 uA | not run in this form | 0.005 uA |
| 1. switch 1's NMOS source on G1L, a copy of F1's pre-driver (0 V while F1 is high) | 17.0 uA | 0.55 uA | 0.037 uA |
| 2. as 1, switches 32 um (ng = 4) and inverter NMOS 6 um | not run | -0.018 uA | not run |
| 3. as 1, switches 48 um (ng = 6) and inverter NMOS 8 um | not run | -0.006 uA | not run |
| 4. as 1, gate-inverter PMOS 4 um | 20.2 uA | 7.05 uA | 0.32 uA |
| 5. as 1, gate-inverter PMOS 8 um | 21.0 uA | 9.5 uA | 0.43 uA |
| 6. as 5, gate-inverter NMOS 8 um | not run | not run | 0.12 uA |

Wider switches made things worse (more backward charge when they are on at the wrong time). The
pull-up size was the lever. Attempt 4 is in the macro (commit 1931a78). In the full signoff run of
that commit (clean clone, schematic) the macro starts and regulates at every corner: start-up
7.01 us at tt and 10.40 us at ss_cold (9.65 us at tt before, none at ss), VOUT within 2.437 to
2.542 V, ripple at most 92 mV, idd 72 uA at tt (118 uA before), node peak 3.21 V at ff_cold
against 3.3 V. The core bench's unregulated output (vopen) reads 3.09 V at tt and 3.46 V at the
fast corners, but 2.70 V at ss_hot and 2.53 V at ss_cold (2.01 V before), short of 2.75 V.

**Still open at the slow corners (vopen).** At ss_cold the thresholds are 0.12 to 0.15 V higher
than at tt and the compressed node differences (about 0.75 V with VOUT held at 2.75 V) sit right
at the PMOS threshold (0.73 V), so the pull-ups barely turn on and the switches of stages 2 and 3
lose their drive too: their NMOS sources sit on the node before (about 1.1 V), with 0.92 V of
threshold under body bias. Widening the pull-ups (attempt 5) or the pull-downs (attempt 6) did not
help. What it needs is a turn-off that does not depend on node differences: a pull-up driven by a
clock edge through a small capacitor (level-shifted from the pre-drivers, which lead each plate),
so that each switch is off before its plate starts to fall and before the next plate rises. That
was the next design step, taken later as a kick from a copy of the pre-driver through a small
MIM onto the gate (design note on the turn-off kick).

**On the drawn core.** The first run of signoff/nicop_core.toml (core extracted, compact logic,
resized charge control, wells' PNPs from the drawing) read vopen as 3.154 V at tt, 3.539 V at
ff_cold, 3.532 V at ff_hot and 2.771 V at ss_hot (rising 7.6 mV/us), so ss_hot now meets the
row, but 2.155 V at ss_cold, still falling 25 mV/us. The same bench on the schematic core at
ss_cold read 2.377 V, rising 77 mV/us at the end. A scratch copy of the core bench that starts
every node at 0 and runs 16 us (extracted, ss_cold) shows the collapse directly: VOUT passes
2.40 V at 10 us, peaks near 2.44 V at 12 us and falls to 2.20 V at 16 us with the clock running
all the time. The regulated macro at ss_cold does not meet it (extracted, single reg run:
start-up 8.75 us, VOUT 2.456 to 2.518 V), because each burst stops at 2.5 V long before the
nodes compress. The crossings note adds a second cause at the slow corners: F4's high pulse is
about 10 ns, no longer than its settling. Both go into the next pump change.
