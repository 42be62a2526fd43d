# The disabled current at ff_hot

The stretch row idd_off asks for at most 1 uA with EN low at ff_hot. The off bench reads 0.875 uA,
but that is the mean over 3 to 4 us of a run that starts VOUT at 2.5 V by `.ic`, before the pump's
nodes have settled. Settled, the macro draws 1.111 uA from VDD with CLK running and 1.109 uA with
CLK held, plus 0.016 uA from VREF. These are scratch copies of the off deck at ff_hot for commit
75ea5b4, with the core extracted: a transient with CLK running from the deck's operating point,
averaged over 1 to 2 us, and a 2 ms transient with CLK held, which reads the same at 1 and 2 ms.

**Cause.** With EN low the discharge switch holds VOUT at ground, and the pump's chain from VDD
conducts into it. Stage 0's switch sits at Vgs = 0 and its start-up diode is forward biased. The
later switches' gates sit between their nodes, and every stage drops about 0.29 V (N1 1.08 V,
N2 0.80 V, N3 0.51 V, N4 0.21 V). At 105 C on the fast corner that is enough subthreshold current
for the hv PMOS devices to carry 0.742 uA through the discharge switch. Stage 0's switch carries
0.648 uA of it and its diode 0.098 uA. The logic's leakage makes up most of the rest: 0.28 uA in
the clock buffer, 0.05 uA in the test mux and 0.04 uA in the comparator. These figures come from
an operating point of the same deck with each block on its own VDD source and the core on its
schematic, which draws 1.111 uA in all.

**Fix.** None yet. Stretch rows gate nothing, so the circuit is unchanged, and the row stands in
signoff/pending. Cutting the chain at stage 0 would remove most of the current. One option is a
series hv PMOS from VDD, off while EN is low, but it costs the pump some drive at full current.
The other is to release the discharge switch once VOUT is down, but VOUT would then float up to
some hundreds of millivolts on the switch gates.
