# Transient runs that stopped on 'timestep too small'

**Seen.** The modes bench and short pump decks stopped with 'timestep too small' at a clock edge
with reltol = 1e-3. The core bench, with the supplies at their value from t = 0 and the pump nodes
set by .ic, found its operating point only after gmin stepping had failed, and then stopped at a
clock edge 0.4 us later ('trouble with node xben.net1'). Moving EN later did not help.

**Cause.** The kit's PSP MOS and the vertical PNP beside each pump switch give sharp, nearly
singular Jacobians at a plate edge, when a node sits a diode drop from its well. An operating point
with nodes held far from where the supplies put them is hard to find, and the one found is poor.

**Fix.** Every bench runs with method = gear and reltol = 1e-4 (set once in signoff/nicop.toml).
Decks that start near regulation (core, atest, modes) ramp both supplies from 0 in 20 ns, so the
operating point is the easy one with every gate off and the .ic nodes held; EN rises 1 ns after
the supplies, so every flip-flop starts from reset. They also carry a 100 aF shunt on every node
(`.option cshunt=1e-16`; the core bench 1 fF since 2026-12-26, see below). The ramp alone, with a 10 aF shunt, still stopped at 0.41 us; in 1.5 us
trials of the core deck at tt the ramp with no shunt and the ramp with a 100 aF shunt both ran
through that edge, while loose abstol and vntol (1e-10, 1e-5) stopped at the next clock edge.

**Tried and dropped.** `uic` (no operating point) also ran through, but it starts the kit's MIM
capacitors from their internal nodes at 0 V: VOUT, set to 2.5 V by .ic, read 0.88 V at t = 0 in
the atest deck. A deck that starts from .ic must solve its operating point.

**Looser control for CPU time.** reltol = 3e-4 with trtol = 20 took 26 % less CPU time than the
project's setting in a 3 us reg trial at tt, but the same setting in the core and atest benches
stopped on 'timestep too small' within the first microsecond at tt and ff_hot (at the pnpMPA of
switch 2, and at a clock edge). Those benches keep the project's setting.

## Session of 2026-12-25: the stops are chaotic, not tied to one setting

**Seen.** The second clean-clone CI run (commit 42e0a96) stopped twice: mismatch sample 10 of reg
at tt at 15.15 us (node clkr, the bench's clock input), and the core bench at ff_cold at 0.51 us
(node xbclk.net1, inside the bench's clock buffer). The ff_cold core deck, cut to 0.6 us, stops
the same way every time it is run, so a run is deterministic on this machine.

**What was tried.** Short copies of that deck (0.6 us, ff_cold, scratch runs outside the project),
each with the clock's first edge moved in 0.1 ns steps from 10.05 ns to 11.15 ns, so that the same
circuit meets its edges at twelve slightly different times. Runs that stopped, of twelve:

| setting | stopped |
|---|---|
| the project's (gear, reltol 1e-4, cshunt 1e-16) | 1 |
| no cshunt | 2 |
| reltol 2e-4 | 2 |
| reltol 5e-5 | 5 |
| gmin 1e-10 | 5 |
| rshunt 1e12 | 4 |
| 2 ns clock edges in place of 0.5 ns (eight delays) | 3 of 8 |

Single runs with itl4 = 100, maxord = 1, trapezoidal integration, a 5 fF load on the clock input,
vntol 1e-5 or 1e-7, abstol 1e-11 or 1e-13 passed or stopped with no pattern. (A trial that was
meant to take the vertical PNPs out did not; see below.) The stops fall 0.15 ns into a source
edge, on nodes that do not move at that instant (the output of a bench buffer whose input is tied
low, a resistor-fed gate input), so a device model somewhere gives Newton no fixed point there
and the reported node is only where the error was largest.

**What stands.** No option cured it, and the project's setting stopped least often, so it is
kept. A run is repeatable, so a CI run is judged on the runs it makes; a run that stops is an
error there, never a pass, and the bench is changed (and this note says how) only when a stop is
seen. The reg and atest benches carry time-outs of their own (50 and 40 minutes) since a reg run
takes about 23 minutes with eight at once, close to the default 30.

**The full run of commit 1931a78** (clean clone, empty HOME, `signoff run`, 76 runs) stopped in
four: reg at tt, mismatch samples 1 (8.28 us) and 10 (12.48 us), both reported at the vertical
PNP of switch 0; atest at ff_hot at 0.81 us (the edge at which the ready count ends, reported at
the enable inverter of the clock buffer); and reg at ff_cold with 10 uA at 16.57 us (the bench's
clock buffer; a stretch row). The sample-1 stop was run again from the run's own deck, cut to
8.4 us: it stopped at the same instant. With `cshunt=1e-15` added, or with a 0.2 ns step limit,
that deck ran through; but in the twelve shifted ff_cold core trials a 0.2 ns step limit still
stopped once, a truncation factor of 3 once and one of 1 not at all (at twice the time points),
so none of them is shown to end the stops, and each costs CPU time that the CI budget does not
have. Note that the trials above that 'removed the PNPs' did not: signoff writes the cells
into cells.spice, which the deck includes, so an edit of the deck's own copy of the pump changed
nothing. The sample-1 deck (8.4 us) was then run with edits made in cells.spice itself: without
the PNP of switch 0 it ran through, and so it did with that PNP given the collector area and
perimeter of switch 0's well (ac = 300p, pc = 70u in place of the kit's defaults); it also ran
through with the deck's truncation factor at 7 in place of 20, or with a 100 aF shunt. One
instance each: like every change above, each of these moves the run off the point where it
stopped, so none shows a cure.

**What stands.** The three stops on rows that gate are listed in signoff/pending with reasons
that start with 'tool:', and the benches and solver settings are left as they were in that run,
so that CI makes the same runs. The cause is still open: a Newton step that diverges at a fast
edge (the kit's PSP models come through OSDI without voltage limiting), after which every smaller
step starts from the diverged point and fails again.

## With the switches' turn-off kick

In the CI run of commit 08a8e22, the first with the kick, every one of reg's twenty runs and
atest's fifteen finished, and the one stop was the core bench at ff_cold, at 7.36 us of its 8 us,
reported at the vertical PNP of switch 0's well (xwells.xq0). The same bench ran through at
ff_cold before the kick, and the second CI run (commit 32b7028) stopped at the same instant. Three
copies of that deck (taken from the first CI run's folder, extracted) with the clock's first edge
moved by 0.1, 0.2 and 0.3 ns ran through and read vopen 3.710 V each, so one run of four
stopped, and the figure the stopped run lacks is about 3.71 V against the 2.75 V limit. As before,
we kept the deck as it was and vopen kept a 'tool:' row for the stop, until the count of the
next section.

## The core bench at ff_cold: counted over shifted runs, 1 fF on every node

**Seen.** Eight more copies of the ff_cold core deck (the extracted deck of the CI run of
32b7028, full 8 us, 100 aF on every node) with the clock's first edge moved by 0.4 to 1.1 ns:
seven stopped, between 6.81 and 7.76 us. With the CI run's own deck and the three copies above,
eight of twelve stopped. Every stop was reported at xwells.xq0 (switch 0's well PNP: emitter VDD,
base node 1) and fell 3.1 to 3.3 ns after the start of a rising edge of the bench clock (all ten stops), one fixed edge of
the pump's cycle, so the ff_cold stop is not a rare accident of one time grid but a point where
Newton fails most times it is met. A copy of the 0.6 ns deck that saved the PNP's currents and
junction voltages from 6.7 us up to its stop (6.8137 us) shows nothing in the PNP itself: node 1
had just been pulled down to VDD and was settling, the emitter junction sat at 5 mV, and the
PNP carried only the charging current of its well capacitance (34 uA while node 1 moved, 0.1 uA
at the stop). So the PNP is where the error was largest when Newton gave up, not what failed.

**Counted.** The same deck with 1 fF on every node (`.option cshunt=1e-15`) and the clock's
first edge moved by 0 to 2.3 ns in 0.1 ns steps: two of twenty-four stopped (1.1 and 1.4 ns,
both at 6.71 us, same place); the other twenty-two ran through and read vopen 3.7036 V
(3.7104 V with 100 aF where it ran through). Against eight of twelve with 100 aF over the first
twelve of those shifts, one of twelve stopped. The CI run's decks at the other four corners with
1 fF ran through: tt 3.366, ss_cold 3.012, ss_hot 2.996, ff_hot 3.659 V (3.374, 3.020, 3.005 and
3.666 V with 100 aF: the larger shunt lowers vopen by 7 to 9 mV). So did the stage 2 capacitor
fault's five decks (from the same CI run), at 2.836 V tt, 2.543 V ss_cold, 2.521 V ss_hot,
3.040 V ff_cold and 2.853 V ff_hot. Cost: a full ff_cold run took 523 to 545 CPU s with 1 fF
when six ran at once and 545 to 601 s when eight or more did, against 534 s for the one 100 aF
copy that ran through (eight at once); at the other corners 498 to 572 s against 498 to 574 s
of wall time in the CI run. The change costs at most about 10 % of a core run.

**What stands.** The core bench takes 1 fF on every node; no other bench changes, since none of
them stopped in the last CI run and each change of option costs CPU time (at the core bench's
10 %, reg would pay about 1,300 s; not measured). One fF beside the extracted wiring of every
net is small against the pump's nodes (each stage capacitor is about 2 pF, each kick capacitor
about 40 fF) and the clock nets (tens of fF), but it is a solver aid, not a part of the circuit.
One run in twelve still stops, so the ff_cold run can stop again if a change moves its edges: then vopen goes
back to pending with a 'tool:' reason, as before.

## The reg bench's operating point needs ngspice's transient fallback

**Seen.** signoff notes in every CI run that an operating point of the reg bench converged only by
ngspice's transient fallback; in the run of 28113ec all twenty reg runs printed that gmin and
source stepping failed and the transient operating point then succeeded.

**Cause.** The bench's own timer, not the macro: the nodes seen and elapsed are each a 1 nF
capacitor fed by a behavioural current, with no DC path, and ngspice reports 'singular matrix:
check node seen'. An op-only copy of the CI run's tt deck (scratch, 2026-12-26) with 1 GOhm from
each of the two nodes to ground converged at once, with no stepping.

**What stands.** Not mended yet: the change moves every reg run's time grid, so it needs the
twenty reg runs again (about 15,000 CPU s), and the fallback's result is the one the bench wants
(both timer nodes at 0 V until REG rises: at tt the load step falls at 9.419 us, 3.006 us
after the first REG rise at 6.413 us, as the bench sets it). It is to be
taken with the next change of the reg bench, with its cost measured then.
