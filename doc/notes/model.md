# Real-number model and its bench

model/nicop.sv is the macro's real-number view for chip simulations in Icarus (`iverilog -g2012`).
Its pump follows Dickson's equation with the input and the plates both on the supply:

Vout = VDD (1 + N k) - Vt - N I/(f C), with k = C/(C + Cp),

so the pump is a source Voc = VDD (1 + N k) - Vt behind Rout = N/(f C), and Voc moves with the
VDD input as the simulation runs. N is the pump's four stages. Where VOUT is low the pump cannot
deliver what that line asks, and the model caps its current at IMAX. Every rise of phase 2 (F4
rising, which pushes node 4's charge into VOUT) moves VOUT by (Voc - VOUT)(1 - exp(-1/(f Rout
Ctotal))), or by IMAX/(f Ctotal) if that is less, where Ctotal is the macro's own capacitance plus
the load's and f is 20 MHz. A slower tester clock therefore delivers the same charge a cycle, as
the pump does, and not the same current. The output diode lets no charge back, so a Voc below VOUT
(a supply that has dropped) gives no step. Between cycles the two dividers, the load current and,
with EN low, the discharge switch drain VOUT. The rest follows the transistor circuit: the 16-cycle
ready count from EN, the RUN flop that samples the comparator on the falling clock edge, and a
comparator on VOUT/3 with its hysteresis and delay. The delay is inertial and gated by EN, so EN
falling within 30 ns of a trip cancels it, as the comparator's bias does on the transistors.

## Parameters

| parameter | default | meaning |
|---|---|---|
| STAGES | 4 | pump stages, N |
| K | 0.9284 | C/(C + Cp) of a pump node |
| VT | 0.955 V | the pump's loss at its output |
| CSTAGE | 2.462 pF | stage capacitance C, which sets Rout = N/(f C) (81.2 kOhm) |
| IMAX | 39.19 uA | the pump's current where it is current-limited |
| COUT | 41.09 pF | capacitance on VOUT inside the macro |
| CLOAD | 20 pF | the load's capacitance |
| READY | 16 | ready count, CK cycles after EN |
| FCLK | 20 MHz | clock at which CSTAGE and IMAX hold |
| RDIVIDER | 637.7 kOhm | both 3:1 dividers in parallel |
| HYSTERESIS | 9 mV | release below VREF at the tap |
| DELAY | 30 ns | comparator delay |
| RDISCHARGE | 7.3 kOhm | discharge switch with EN low |
| VDDMIN | 0.9 V | lowest supply at which the logic runs |
| TSTEP | 5 ns | time step of the drain between clock edges |

The defaults of K, VT, CSTAGE, IMAX, COUT and RDIVIDER are the model bench's figures at tt below
(core extracted), so an instance with no parameters is the typical macro, and a chip simulation at
another corner passes that corner's row. IMAX holds at the corner's supply only: the model does not
scale it with VDD. RDISCHARGE is a resistor that takes VOUT from 2.5 V to 0.1 V in 1.8 us with
57 pF and 20 pF, the transistor figure of the 4/0.45 um hv NMOS at ss_hot (sized before the bench
measured 37 to 45 pF; with 41 pF it takes 1.4 us). HYSTERESIS and DELAY are the comparator's
design figures. VREF at 0 V makes the comparator stuck high, as on the transistors.

## How the figures are taken

The bench `model` (benches/model/model.tcl) runs three ngspice decks at each corner, at once, on
the netlist that signoff gives (nicop_core extracted, the other cells schematic):

| run | what it does | figures |
|---|---|---|
| hold | the core clocked with CMP low, both dividers behind a sense source, and VOUT held by a source at 1.2 V, 2.4 V and 2.75 V in turn, 0.8 us each (the pump starts at 0.81 us) | the pump's mean current over each level's last eight periods, in two halves, and the dividers' current at 2.4 V |
| charge | the core enabled but not clocked; VOUT held at 1.2 V, ramped to 2.4 V in 0.2 us and held; then the four pump nodes, held at VDD, ramped together by 1 V beside one stage capacitor alone | the capacitance on VOUT, and the charge that the nodes and the lone capacitor take |
| startup | the whole macro with the regulation bench's stimulus (EN at 0.2 us, 20 pF, 5 uA fading below 0.1 V), stopped as soon as VOUT passes 2.40 V | EN at VDD/2 to VOUT at 2.40 V |

The figures follow from these:

- Voc and Rout are the line through the held currents at 2.4 V and 2.75 V. A current that does not
  fall from 2.4 V to 2.75 V, or none at 2.75 V, stops the bench.
- k is four times the lone capacitor's charge over the nodes' charge. Ramped together, the nodes
  leave out the capacitance between them and keep their capacitor, wells, junctions and wiring.
- Vt = VDD (1 + N k) - Voc and C = N/(f Rout). A Voc above VDD (1 + N), which no four-stage pump
  reaches (it would need k > 1), or above VDD (1 + N k), which would need a negative Vt, stops the
  bench with that message.
- IMAX is the held current at 1.2 V. It must exceed the current at 2.4 V, or the bench stops.
- RDIVIDER is 2.4 V over the dividers' current, and COUT the ramp's charge less the held current's
  share.

Each level's two half-windows must agree within 2 %. One run with steps costs less than a run a
level, since the 0.81 us ready count is simulated once, and at ss_cold the current is within 0.3 %
of its final value eight periods after a step. The bench then runs the model in Icarus twice with
these figures: benches/model/startup_tb.sv with the start-up run's clock and enable, for the error
of its start-up time against the transistors' (row model_startup), and benches/model/open_tb.sv
with VREF at 2 V, so that the comparator never trips, for its unregulated output at 5 uA after 100
us. Nothing is taken from the start-up run that the model is judged against.

## Why these hold voltages

We first held the core at eight voltages at tt, on the bench's 1.82 us hold deck
(extracted core, 4cf3306 plus the uncommitted changes of this work, before the clock-buffer change
of the design note on the clock-edge spikes):

| VOUT held | 0.6 V | 1.2 V | 1.8 V | 2.4 V | 2.75 V | 3.1 V | 3.5 V | 3.85 V |
|---|---|---|---|---|---|---|---|---|
| pump current | 41.96 uA | 39.18 uA | 34.39 uA | 28.52 uA | 24.22 uA | 19.62 uA | 11.98 uA | about 0.2 uA |

The 3.5 V and 3.85 V figures come from one run stepped from 2.75 V (at 3.85 V the halves read 0.27
and 0.07 uA, still moving), the others from a run each, since a run started at 3.4 V from the
deck's initial conditions stopped on 'timestep too small' at switch 0's well PNP. The curve has
three parts. Below about 1.5 V the pump is current-limited: its nodes sit near the floor where the
start-up diodes hold them, and each cycle moves at most about one plate swing of charge, so the
current changes by only 7 % from 0.6 V to 1.2 V. From 1.8 V to 3.1 V it falls almost on a line,
102 kOhm from 1.8 to 2.4 V, 82 kOhm from 2.4 to 2.75 V and 76 kOhm from 2.75 to 3.1 V (the 3.1 V
current lies 1.6 % below the line through 2.4 V and 2.75 V), which is the range Dickson's equation
describes. Above about 3.2 V it falls much faster and reaches zero near 3.85 V, well short of the
line's Voc of 4.7 V.

The old bench's line through 1.2 V and 2.4 V mixed the first two parts, which is why it went wrong
at ff_hot, where before the turn-off kick the current even rose over that range. The model is used
mostly in regulation, between 2.40 V and 2.60 V, so the line is taken at the two ends of that
window, 2.4 V and 2.75 V. That line alone would overstate the current in the start-up range (by
10 % at 1.2 V and 21 % at 0.6 V at tt), so the model also takes the current-limited part, as the
current held in the middle of the start-up range. We checked this on the held currents before the
model ran: integrated from 0 to 2.4 V with the start-up run's load and capacitance, the line alone
gives 4.34 us where the held currents give 4.88 us, 0.54 us or 9 % of the transistors' start-up
less.

Two checks at tt say that the line's figures are the pump's own. The lone stage capacitor took
2.004 pF and the pump nodes 2.14 to 2.18 pF, so k is 0.928 (Cp about 0.16 pF). Held at 2.4 V and
2.75 V with VDD at 1.14 V instead of 1.2 V, the core gave 25.33 uA and 20.98 uA, so Voc fell from
4.724 V to 4.437 V: 4.79 V a volt of supply, against 1 + N k = 4.71 in the equation, and Vt 0.936 V
against 0.932 V at 1.2 V. The same runs at 1.26 V ended without figures and were not repeated. C
from the line's slope, 2.46 pF, comes out 14 % above the node's C + Cp of 2.16 pF, so the held
current falls somewhat faster with VOUT than the ideal pump's; we take the measured slope, since it
is what regulation sees, and C in the model is this effective figure.

## Unregulated output

The bench prints the model's unregulated output at 5 uA (from open_tb) beside the held line's own,
the output at which the line through the 2.4 V and 2.75 V currents meets 5 uA and the dividers
(V/RDIVIDER). The two agree up to the model's cycle steps, so the pair shows that the model
reproduces its line, not that the line is the pump's. The pump's own figure needs a held current
near the output, and there the line is high: at tt the scratch points at 3.5 V and 3.85 V in the
table above give 3.542 V by linear interpolation of the surplus over 5 uA and the dividers, where
the line of the same circuit gives 3.835 V. The model therefore still overstates the unregulated
output by about 0.3 V at tt, far less than the 4.29 V of the old line, and it stays a model of
start-up and regulation.

We tried a fourth level at 3 VDD in the hold run, for a transistor figure at every corner by
interpolation between 2.75 V and 3 VDD. At tt it read 9.02 uA at 3.6 V and put the output at
3.515 V (the secant reads a little low, since the curve bends down), but at ss_cold the run
stopped on 'timestep too small' at switch 0's well PNP 0.27 us after the step to 3.24 V, like the
run started at 3.4 V at tt. A solver setting that carries that level would have to pass the solver
note's 24 shifted copies first, so the level was dropped, and with it about 70 CPU s a corner.

The core bench's vopen (3.277 V at tt) is lower than both because its run starts at 2.7 V and is
cut at 5.4 us, while the output still rises with a time constant of about (Rout parallel
RDIVIDER) Ctotal, 4.4 us at tt. It is the figure on transistors that the review compared with the
old model's 4.29 V.

## Figures

`signoff sim signoff/nicop.toml model --corner CORNER --samples 0`, nicop_core extracted, the
dividers, comparator and test mux schematic, on 4cf3306 plus the uncommitted changes of this work
and the clock-buffer change of the design note on the clock-edge spikes (the regulation flag as a
NOR, G1L as an inv_1). C drawn is the lone stage capacitor, C + Cp a pump node's mean.

| corner | Voc | Rout | k | Vt | C | C drawn | C + Cp | IMAX | COUT | RDIVIDER |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.702 V | 81.2 kOhm | 0.9284 | 0.955 V | 2.462 pF | 2.004 pF | 2.159 pF | 39.19 uA | 41.09 pF | 637.7 kOhm |
| ss_cold | 4.038 V | 89.3 kOhm | 0.9225 | 1.027 V | 2.239 pF | 1.804 pF | 1.956 pF | 28.03 uA | 37.01 pF | 927.4 kOhm |
| ss_hot | 4.083 V | 87.3 kOhm | 0.9184 | 0.965 V | 2.290 pF | 1.805 pF | 1.965 pF | 29.60 uA | 37.04 pF | 664.3 kOhm |
| ff_cold | 5.362 V | 77.0 kOhm | 0.9375 | 0.907 V | 2.599 pF | 2.204 pF | 2.350 pF | 49.46 uA | 45.14 pF | 556.5 kOhm |
| ff_hot | 5.408 V | 75.8 kOhm | 0.9342 | 0.844 V | 2.637 pF | 2.205 pF | 2.360 pF | 47.88 uA | 45.18 pF | 398.6 kOhm |

| corner | current at 2.4 V | at 2.75 V, transistors | at 2.75 V, model | unregulated output, line | unregulated output, model | start-up, transistors | start-up, model | error |
|---|---|---|---|---|---|---|---|---|
| tt | 28.34 uA | 24.03 uA | 23.91 uA | 3.810 V | 3.810 V | 5.894 us | 5.685 us | -3.55 % |
| ss_cold | 18.34 uA | 14.42 uA | 14.35 uA | 3.276 V | 3.276 V | 8.061 us | 7.885 us | -2.18 % |
| ss_hot | 19.27 uA | 15.26 uA | 15.19 uA | 3.222 V | 3.223 V | 7.900 us | 7.635 us | -3.35 % |
| ff_cold | 38.49 uA | 33.94 uA | 33.77 uA | 4.373 V | 4.373 V | 4.794 us | 4.685 us | -2.27 % |
| ff_hot | 39.66 uA | 35.05 uA | 34.87 uA | 4.225 V | 4.226 V | 4.895 us | 4.835 us | -1.23 % |

The current at 2.75 V and the line's unregulated output agree with the model by construction (the
model's figure is its cycle step at FCLK, 0.5 % below the line). The model is fast at every corner,
by 1 to 4 %, since the held currents are those of settled nodes, while at start-up the transistors'
nodes first charge from VDD less a threshold. The clock-buffer change moved the tt figures a little
(the 2.4 V current from 28.50 uA to 28.34 uA, the transistors' start-up from 5.849 us to 5.894 us,
the error from -2.8 % to -3.6 %), and the ss_cold and ff_cold runs before it gave -2.1 % and
-2.3 %. These runs hold VREF at its value from the start. The start-up deck with VREF
ramped with the supplies (solver note) gave the same figures at tt, to the last digit printed.

## CPU time

CPU is each ngspice run's user time, as the bench prints it (cpu_*_s); the model's two Icarus runs
take under 0.2 s. The runs share the machine with others, so the same deck's time moves by up to a
third between runs (the start-up run at tt took 563 s, 457 s and 582 s in three runs here).

| corner | hold | charge | startup | whole bench |
|---|---|---|---|---|
| tt | 318 s | 17 s | 582 s | 917 s |
| ss_cold | 337 s | 17 s | 810 s | 1,164 s |
| ss_hot | 194 s | 11 s | 490 s | 695 s |
| ff_cold | 289 s | 16 s | 423 s | 729 s |
| ff_hot | 312 s | 17 s | 454 s | 783 s |

The five corners took 4,287 CPU s in 15 runs here, with other benches running beside them.

Side by side at tt, on one netlist and at one time, the old and new decks took:

| deck | CPU |
|---|---|
| old hold, one level, 1.82 us | 116.1 s |
| new hold, three levels, 3.21 us | 240.8 s |
| old charge, 1.6 us | 25.1 s and 24.1 s |
| new charge, 2.4 us with the node ramps | 17.3 s and 17.9 s |

So the hold and charge runs of a corner cost 258.6 s against 256.8 s for the old two holds and
charge, the same within 1 %, in three runs a corner instead of four, and the bench should take
about the CPU of the CI run of a9b007f (2,715 CPU s for 20 runs over five corners), which its
start-up run, unchanged, dominates. The count to 0.81 us takes 37 s of the hold run at tt, so the
dropped fourth level at 3 VDD, 0.8 us more of pumping, would have added about 70 s a corner.

## Circuit fault on the model's figures

tests/faults/stage2_cap_quarter.patch draws stage 2's capacitor at a quarter of its area (18.25 um
square), in spice/nicop_pump.spice and in layout/nicop_core.tcl alike. On a scratch copy with the
patch, LVS still matches (and fails with the layout patched alone) and DRC is clean.

| run, extracted core, patch applied | clean | with the fault |
|---|---|---|
| core bench at tt, vopen | 3.154 V | 2.446 V |
| core bench at ff_hot, vopen | 3.53 V | 2.648 V |
| model bench's hold runs at tt, Voc of the line through 1.2 V and 2.4 V (the bench then) | 5.963 V | 3.729 V |
| the same, Rout | 129.6 kOhm | 163.2 kOhm |

The two core runs took 481 s (tt) and 487 s (ff_hot). The fault was first the [[fault]]
stage2_cap_quarter of signoff/nicop_core.toml, on the row vopen. In the CI run of commit 15fc697
signoff refused it there ("spec:vopen fails without the fault too, so it can catch nothing"),
since vopen misses at ss_cold without it, and that CI run failed on it. It is now a [[fault]] of
signoff/nicop.toml on function_tt, the mean output in regulation at tt, one reg run: with 2.446 V
left at 5 uA below the comparator's threshold of 2.50 V, the macro never regulates at tt. In the
CI run of ea9ce1d it was still not caught: with no REG rise the reg deck stops on an ngspice error
("measure tend5: no such vector as 'regw'") instead of printing no 5 uA figures, and signoff
counts an error, unlike a missing figure, as no catch. The reg deck now ends without an error
when REG never rises: the instants that such a pump never reaches start at -1 and are listed in
the bench's may_fail, and a macro that never regulates prints its mean VOUT over the run's last
3 us as vout_avg, the output it gives at 5 uA unregulated. With the patch on a scratch copy, one
reg run at tt (extracted core, decks of 73b28c9) printed vout_avg = 1.935 V and no ngspice error, so
function_tt missed on a value; the clean deck's figures at tt were unchanged (vout_avg 2.488 V,
start-up 6.358 us, ripple 78.2 mV, ipeak 1.004 mA).

The switches' turn-off kick (design note on the turn-off kick) then made the pump stronger: with
the kick and the patch, the core bench reads vopen 2.848 V at tt and 2.564 V at ss_cold
(extracted, single runs on the decks of 08a8e22). At tt its output at 5 uA now lies above the 2.5 V
regulation threshold, so function_tt can no longer be counted on to catch it. Since vopen is now met at every corner without the
fault, the fault went back to vopen in signoff/nicop_core.toml, where the core bench runs once a
corner.

In the CI runs of 08a8e22 and 32b7028 the clean core bench stopped in the solver at ff_cold, so
signoff again took no fault on vopen (the faulty copy itself read 2.536 V at ss_hot and 2.564 V at
ss_cold there, with values at all five corners). With 1 fF on every node of the core bench
(solver note), the CI run's clean decks ran through at every corner, and the fault's five decks
read 2.836 V at tt, 2.543 V at ss_cold, 2.521 V at ss_hot, 3.040 V at ff_cold and 2.853 V at
ff_hot (extracted, scratch runs on the decks of dccf9db), two of them below the row's 2.75 V. The CI run of
28113ec, which has that bench, caught the fault on vopen with the same five figures.
