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
(`.option cshunt=1e-16`; the core bench 1 fF since commit 086c4ae, see below). The ramp alone, with a 10 aF shunt, still stopped at 0.41 us; in 1.5 us
trials of the core deck at tt the ramp with no shunt and the ramp with a 100 aF shunt both ran
through that edge, while loose abstol and vntol (1e-10, 1e-5) stopped at the next clock edge.

**Tried and dropped.** `uic` (no operating point) also ran through, but it starts the kit's MIM
capacitors from their internal nodes at 0 V: VOUT, set to 2.5 V by .ic, read 0.88 V at t = 0 in
the atest deck. A deck that starts from .ic must solve its operating point.

**Looser control for CPU time.** reltol = 3e-4 with trtol = 20 took 26 % less CPU time than the
project's setting in a 3 us reg trial at tt, but the same setting in the core and atest benches
stopped on 'timestep too small' within the first microsecond at tt and ff_hot (at the pnpMPA of
switch 2, and at a clock edge). Those benches keep the project's setting.

## The stops are chaotic, not tied to one setting (runs for commit 830c549)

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
check node seen'. An op-only copy of the CI run's tt deck (scratch, on the decks of dccf9db) with 1 GOhm from
each of the two nodes to ground converged at once, with no stepping.

**Fix.** Each of the two nodes has 1 GOhm to ground (benches/reg_stimulus.inc, shared by reg and
regmc), a leak of 1e-5 of the timer's current. An op-only copy of the tt deck then converged at
once with no stepping. On the same 11.92 us of
the tt deck the point count did not move (60,149 before, 60,048 after), and every figure up to the
step to 10 uA agreed within 0.1 mV, 0.03 mV of ripple and 0.01 uA of idd; ipeak read 0.5 % higher,
since its edge peak falls on another time point (below).

**Not mended at ss_cold.** In the CI run of 624bbba signoff still noted the fallback for reg: of
the fifteen reg and regmc runs, only reg at ss_cold used it (dynamic and true gmin stepping and
source stepping failed, the transient operating point succeeded), with the kit's rhigh model
warning that its body voltage exceeded its vmax in the divider units during gmin stepping. The
timer was one cause; what stops the direct solution at ss_cold is not traced yet, and the run's
figures rest on the transient operating point, as every reg run's did before.

**Traced with the clock-edge change.** With the regulation flag changed from an and2_2 on CMP to a
nor2_1 of run_d and ready_n (clock-edge spikes note), reg's operating point at ss_cold and at the
crossing ss_cold_hv failed outright: gmin and source stepping failed as before, and the transient
fallback then stopped on 'timestep too small' (scratch `signoff sim` runs for commit b94d245's
circuit). On the old circuit the same crossing also failed both steppings and was saved only by
the fallback. The cause is the reference: the deck held VREF at 0.833 V behind 5 kOhm while VDD and
the drivers sat at 0 V, so the operating point was a comparator with its input gate biased and no
supply, where the PSP models have no easy solution. An op-only copy of the failing ss_cold deck
with VREF rising from 0 V with the supplies (20 ns) converged at once, with no stepping.

**Fix.** Every deck that ramps its supplies from 0 V ramps VREF with them (reg_stimulus.inc for reg
and regmc, modes and the model's start-up run; atest did in b94d245, below), so the operating point has every node at
0 V. Op-only checks of every deck that CI runs on the macro or the core, stopped once each run
had printed its operating point (reg at the five corners, regmc's ten samples, atest at the five
corners and ten samples, atestdc, off, core and corehold at the five corners), found it without
the transient fallback in every one. Most converged at once; atest at ss_cold and ff_cold and off
at ff_hot needed dynamic gmin stepping, which completed. atestdc and off start from full supplies
and keep VREF constant.

**atest stopped in CI with the ramp.** In the CI run of b94d245 two of atest's fifteen runs
stopped on 'timestep too small': ff_cold at 2.45 us ('trouble with node vref') and tt sample 9 at
5.0 us (switch 0's well PNP). Every other run of that CI run went through. atest's operating
point had never needed the ramp, so its deck is back to a constant VREF. Its fifteen runs on that
deck (single runs for the circuit of b94d245, side by side) all ran through with no stop, every value met (ff_cold +0.027 %, tt -0.202 %, the ten samples -0.64 to +0.26 %, ss_cold, ss_hot and ff_hot -0.037 to +0.033 %). This is not a count of 24
and not a CI run; the next CI run is the test of it.

## The comparator bench at ff_cold

**Seen.** The comparator bench stopped on 'timestep too small' at 11.51 us at ff_cold (reported at
enr, the input of the bench's EN buffer), about 15 ns after the INP step at 11.5 us, when the three
comparators of the bench switch together, so offset and delay were not printed there.

**Counted.** Copies of that ff_cold deck (schematic, scratch runs of commit 086c4ae's circuit) with
the INP source's whole waveform moved by 0 to 2.3 ns in 0.1 ns steps: 13 of 24 stopped, all but one
at 11.515 to 11.517 us (one at 13.66 us, as VREF ramps down). With 100 aF on every node two of 24
stopped (3.94 us, innlo); with 1 fF none did, and the run took 13 to 19 CPU s against 9 to 16 s.

**Fix.** The comparator bench carries 1 fF on every node, as the core bench does. It then ran
through at all five corners and at the four crossings. Against the runs without it at tt,
ss_cold and ff_hot, the offset moved by at most 0.03 mV, the hysteresis by 0.06 mV, and the delay
grew by 1.0 to 1.6 ns (the shunt loads every internal node).

## regmc, the mismatch copy of reg

regmc reads no edge current, so it takes a looser setting than reg. Candidates on the regmc deck at
tt, nominal, run side by side (scratch runs of commit 7f83a2e's decks):

| setting | CPU s | time points | vout_min | vout_max |
|---|---|---|---|---|
| reg's (reltol 1e-4, trtol 20, 0.5 ns) | 747 | 60,048 | 2.44890 V | 2.53410 V |
| reltol 3e-4, 1 ns | 484 | 34,611 | -0.6 mV | -0.2 mV |
| reltol 1e-3 | 353 | 31,896 | +1.3 mV | +1.7 mV |
| reltol 1e-3 and 1 fF on every node | 331 | 31,639 | -0.3 mV | -0.8 mV |

Each was counted on the tt_sample_1 deck of `signoff sim ... regmc --samples 2`, in 24 copies with
mismatch seeds 11 to 34 and the clock's first edge moved by 0 to 2.3 ns. reltol 1e-3 stopped in one
(seed 34, 12.3 ns, at 1.02 us, reported at switch 0's well PNP); reltol 3e-4 with a 1 ns limit
stopped in the third copy (8.06 us, the output diode's well PNP), and that count went no further;
reltol 1e-3 with 1 fF on every node ran all 24 through, in 257 to 363 CPU s each, with vout_min
2.4385 to 2.4608 V and vout_max 2.5244 to 2.5517 V. regmc took that last setting in commit
7f83a2e.

**Stopped in CI's own draw.** The CI run of 7f83a2e failed in signoff/nicop.toml after 5,030 s;
the part of its output on record is the core configuration's (SIGNOFF PASS), so the failing item
is not known from it. regmc's ten samples at tt run again from the same decks (scratch,
`signoff sim ... regmc --samples 10` on the decks of 624bbba) gave sample 4 (seed 4, clock unshifted)
'timestep too small' at 1.19 us, reported at switch 0's well PNP, as the seed-34 copy above; the
copy run by itself stopped at the same instant, so that is one stop in 34 runs of the setting, in
the draw that CI makes. On sample 4's deck:

| setting | result | CPU s (eight or more runs at once) |
|---|---|---|
| reltol 1e-3, 1 fF (regmc of 7f83a2e) | stopped at 1.19 us | |
| the same with itl4 = 50 | stopped at 1.19 us | |
| reltol 1e-3, trtol 7, 1 fF | had not ended after 700 s; taken off | |
| reltol 5e-4, 1 fF | ran through, vout_min 2.4484 V, vout_max 2.5361 V | 658 |
| reltol 3e-4, 1 fF | ran through, vout_min 2.4479 V, vout_max 2.5391 V | 685 |
| reg's (reltol 1e-4, trtol 20, no shunt) | ran through, vout_min 2.4484 V, vout_max 2.5363 V | 1,069 |

**Counted again.** reltol 3e-4 with 1 fF on every node, on the tt_sample_1 deck of that run, in 24
copies with mismatch seeds 1 to 24 and the clock's first edge moved by 0 to 2.3 ns (so the first
copy is CI's own sample 1): none stopped, at 697 to 795 CPU s a copy with six copies and up to
three other runs at once, vout_min 2.4376 to 2.4587 V and vout_max 2.5232 to 2.5508 V.

**What stands.** regmc takes reltol 3e-4 with 1 fF. reg's own setting would be the safe one (in
the three CI runs since the turn-off kick, 08a8e22, 32b7028 and 28113ec, reg's twenty runs, the
same ten samples from enable among them, ran under it without a stop; before the kick two samples
stopped in the run of 1931a78, above), but it costs about half as much again a run. A count of 24
already passed a setting that then stopped in CI's own draw, so a count is a floor, not a proof:
if a regmc run stops in CI, regmc goes back to reg's setting.

## The edge current's reading against a 50 ps step limit

**Seen.** Reg reads ipeak from the simulator's points with a 0.5 ns step limit. Copies of reg's tt and
ff_cold decks (commit 7f83a2e's stimulus) with a 50 ps limit, stopped 0.3 us after the step to
0 uA, read 0.9169 mA at tt and 1.5371 mA at ff_cold, against reg's 0.9230 mA (+0.66 %) and
1.6386 mA (+6.6 %). A 0.2 ns limit read +0.70 % and +0.11 %, and trtol 7 +1.09 % and +0.13 %, so
no setting tried came within 0.5 % of the 50 ps runs at both corners.

**Cause.** The 50 ps runs do not resolve the peak either. Each strong edge's current peak is about
100 ps wide, and at the peak the truncation error sets the step (30 to 35 ps in the 50 ps runs, 15
to 25 ps in reg's), not the limit. A copy of the 50 ps tt deck with 2 ps steps forced over 0.3 ns
around each strong edge (run to 7.25 us) read the second burst's four strong edges at 0.9227 to
0.9246 mA, where the 50 ps run read 0.9148 to 0.9169 mA (0.85 % low) and reg's setting 0.9141 to
0.9229 mA. At ff_cold reg's highest edge is the one on which REG rose: every other strong edge reads
1.533 to 1.538 mA, while a strong plate edge that meets the comparator's trip draws about 7 % more.
A copy of reg's own ff_cold deck with 2 ps steps forced over that edge followed reg's run point for
point up to it and read 1.6455 mA, so that peak is real. Whether a run meets the coincidence depends
on the trip's phase, which moves with any change of the time grid; in the 50 ps run the edges on
which REG rose read 1.08 to 1.54 mA.

**What stands.** The bar as the review wrote it, within 0.5 % of a 50 ps run at tt and ff_cold, is
not met (+0.66 % and +6.6 %), and no setting tried met it at both corners. Reg keeps its setting.
Against the peaks resolved with 2 ps steps it reads 0.2 % low at tt and 0.4 % low on the ff_cold
edge, within 0.5 %, and the highest reading, about 1.65 mA at
ff_cold, is 17 % under the 2.0 mA limit. A 50 ps step limit is not a reference for this figure.

## A truncation factor of 20 in atest, core and the model's hold runs

Each of these benches reads no edge current, so each may take a looser setting once 24 copies
with the clock's first edge moved by 0 to 2.3 ns in 0.1 ns steps run through at its weakest corner
(scratch runs of the signoff decks, extracted core, for commit 624bbba). A truncation
factor of 20 in place of ngspice's 7 was tried first, since reg has run under it since its
beginning.

| bench | deck counted | corner | stopped | CPU s a copy (eight or more at once) | taken |
|---|---|---|---|---|---|
| atest | 7.5 us, 100 aF on every node | ff_hot | 0 of 24 | 390 to 490 | taken, then dropped: the ff_cold run stopped in the CI run of 624bbba |
| model, hold at 1.2 V | 1.82 us, 100 aF | ff_cold | 0 of 24 | 83 to 95 | yes |
| model, hold at 2.4 V | 1.82 us, 100 aF | ff_cold | 0 of 24 | 81 to 95 | yes |
| core | 5.4 us, 1 fF | ff_cold | 0 of 24 | 290 to 380 | no: stopped at the crossing ff_cold_passive_slow |

The atest count was made at ff_hot, where an atest run had stopped before (the run of 1931a78),
but in the CI run of commit 624bbba, the first with the factor, the ff_cold atest run stopped on
'timestep too small' at 5.10 us (reported at node vref). So ff_hot was not the bench's weakest
corner; the bench went back to 7, under which its ff_cold run went through in every CI run since
the turn-off kick. At tt, side by side on the atest deck (7.5 us, both runs with seven others at once), the factor
took 24,453 time points and 503 CPU s against 34,436 and 655 s, and err_pct read -0.012 % against
-0.085 %: the fit moves by 0.07 % of VOUT/3, against the row's 1 %. (atestdc, the static ratio,
reads -0.030 % there.) On the model's hold run at 2.4 V the factor moved the pump current by
0.35 %, and model_startup read 5.31 % at tt (5.31 % in the CI run of 28113ec). The core bench ran through ff_cold but stopped at the crossing
ff_cold_passive_slow in six of seven shifted copies (5.16 us in four, 1.16 and 2.06 us in the
others, all at switch 0's well PNP); itl4 = 50 did not help (both of two copies stopped), and
the factor of 7 ran both through, at 524 and 537 CPU s. The core bench keeps 7 and is cut to
5.4 us instead (its window 4.9 to 5.4 us; design of the cut in the CPU note). The model's start-up
run, the macro from enable to 2.40 V, already ran under reg's setting; under reltol 3e-4 it
stopped in one of eighteen copies at ff_cold, and under 2e-4 sixteen ran through before the count
was cut short, so it keeps reg's setting.

## Where a run's time goes, and the settings of atest, corehold and the model's start-up (commits fc47126 and a9b007f)

**Where the time goes.** `perf record` on a 1 us copy of reg's tt deck (the CI deck of 8ea3022,
extracted core): 52 % of the time in the PSP model's evaluation (psp103.osdi), 13 % in the maths
library that it calls (pow, log, exp), 5 % in its Jacobian load; ngspice's own accounting gives
the matrix factorisation 9 % and the solution 2 % of the analysis. Over a 2 us copy, ngspice took
3.8 Newton iterations a time point tried and rejected 23 % of the points it tried. With itl4 (the
Newton limit a time point) at 5, 20, 40 or 100, the iterations and points did not move by one: no
point reached the limit, so every rejection is a truncation-error rejection at an edge.

Solver settings on reg's tt deck (the same CI deck) cut 0.3 us after the step to 0 uA (9.7 us),
seven runs at once, scratch runs:

| setting | points kept | rejected | iterations | CPU s | ipeak | ripple |
|---|---|---|---|---|---|---|
| reg's: reltol 1e-4, truncation factor 20, 0.5 ns limit | 51,604 | 16,329 | 264,051 | 856 | 0.9229 mA | 80.9 mV |
| 2 ns limit | 42,765 | 16,526 | 243,219 | 800 | 0.9156 mA | 85.2 mV |
| 1 ns limit | 45,069 | 16,372 | 248,870 | 801 | 0.9158 mA | 80.9 mV |
| reltol 1e-3 and factor 2 (the same truncation tolerance, Newton ten times looser) | 51,588 | 16,318 | 249,275 | 824 | 0.9200 mA | 81.0 mV |
| the same with a 2 ns limit | 42,809 | 16,564 | 230,939 | 751 | 0.9155 mA | 85.2 mV |
| reltol 3e-4 and factor 6.67 | 51,626 | 16,385 | 257,444 | 836 | 0.9204 mA | 81.0 mV |
| the same with a 2 ns limit | 42,830 | 16,593 | 237,819 | 797 | 0.9159 mA | 85.2 mV |

(The ripple moves with the limit because the 5 uA window's last burst moves.) A looser Newton
tolerance at the same truncation tolerance saved 4 %; a 2 ns limit removed 17 % of the points but
only 7 % of the time, since the points it removes, between bursts, take about two iterations
each. The time is in the edges: about 300 points a clock period while the pump runs, where the
truncation tolerance, not the limit, sets the step. reg keeps its setting.

**Runs repeat exactly.** The atest ff_cold deck of the clean clone of 8ea3022 with a truncation
factor of 20 stopped at 5.10142 us, the instant at which the same deck stopped in the CI run of
624bbba. So a CI run on this machine makes the runs that scratch runs of its decks make (another
machine's floating point was not tried), and each setting taken below was also run on every
deck that CI makes with it.

**A rerun inside the deck, not taken.** A deck can see its own stop (its last point before both
its end and its stop condition) and run the analysis again under a tighter setting: regmc's
sample 4 under reltol 1e-3, which stops at 1.19 us, ran through again under 3e-4 within the
same ngspice run. The same rerun with only the clock's first edge moved by 0.1 ns (alterparam)
stopped 0.1 ns later, at the same point of the pump's cycle. signoff voids a run on any ngspice
error (its spec page), and the first stop prints one, so a rerun cannot keep a stopped run; the
decks do not do it.

**atest: 1 fF on every node and a truncation factor of 20, tried and dropped.** 24 copies of the
ff_cold deck (the CI deck of 8ea3022, whose factor of 20 with 100 aF stopped in CI) with 1 fF and
the factor of 20, the clock's first edge moved by 0 to 2.3 ns: none stopped, at 441 to 500 CPU s
a copy with six to nine runs at once. Then every deck that CI makes, with the change (scratch
`signoff sim` runs): the five corners ran through (err_pct -0.166 % at tt, -0.062 % ss_cold,
-0.040 % ss_hot, -0.089 % ff_cold, +0.003 % ff_hot), and so did the four crossings (+0.004,
+0.001, +0.007 and -0.031 %), but mismatch sample 4 at tt stopped at 21.4 ns, as EN rises, at
switch 0's well PNP; the other nine samples read -0.450 to +0.160 %. Side by side at tt (twelve
or more runs at once) the changed deck took 729 s of wall time against 913 s for the CI deck.
atest keeps ngspice's factor and 100 aF, under which all fifteen of CI's decks ran through in
the CI runs of 8ea3022 and a9b007f. (All these scratch runs, as CI's, have the core extracted
and the other blocks on their schematics.)

**corehold: 1 fF and a truncation factor of 20.** The new bench of the core configuration (VOUT
held at 2.75 V, 1.82 us): 24 shifted ff_cold copies with both, none stopped, 115 to 147 CPU s
each with six to nine runs at once. Against ngspice's factor of 7 the surplus current moved by
-0.7 % at tt (14.78 against 14.87 uA) and by at most 0.9 % at the other corners.

**The model's start-up run under regmc's setting.** The run of the model bench that takes the
macro from enable to 2.40 V reads only that instant, and ran under reg's setting; under reltol
3e-4 without a shunt one of eighteen ff_cold copies had stopped (above). With regmc's setting
(reltol 3e-4, truncation factor 20, 1 fF on every node), 24 copies of the ff_cold start-up deck
(the CI deck of 8ea3022) with the clock's first edge moved by 0 to 2.3 ns: none stopped, 319 to
466 CPU s each with five to sixteen runs at once. The model bench at the five corners with the
change (scratch `signoff sim`, sixteen or more runs at once) ran through: t_start_tran 5.849 us
at tt against 5.845 us in reg, model_startup 2.22 to 5.94 % (ss_hot) against 2.21 to 5.33 % in
the CI run of 8ea3022, and the start-up runs took 436 to 680 CPU s against 446 to 902 s there.

## The model's stepped hold run (commit b94d245)

The model bench's hold run now steps VOUT through 1.2, 2.4 and 2.75 V in one 3.21 us run (model
note) and keeps the hold runs' truncation factor of 20 with 100 aF on every node. A new deck under
a looser setting needs its count: 24 copies of the ff_cold deck with the clock's first edge moved
by 0 to 2.3 ns in 0.1 ns steps (scratch copies of the deck that the model bench wrote for commit
b94d245's circuit, ngspice run directly, eight at a time at low priority beside the CI run).
Eight copies (shifts 0, 0.1 and 1.0 to 1.5 ns) ran through with no stop; the other sixteen were
started but stopped unfinished when the session's time ran out, so the count stands at 8 of 24
and is listed in signoff/pending (solver:model_hold_count). The five corners of the CI run of b94d245 ran through.

