# Real-number model and its bench

model/nicop.sv is the macro's real-number view for chip simulations in Icarus (`iverilog -g2012`).
The pump is its Thevenin equivalent, Voc = Vin + N Vclk C/(C+Cp) - Vt behind Rout = N/(f C), and
the rest follows the transistor circuit: the 16-cycle ready count from EN, the RUN flop that samples
the comparator on the falling clock edge, and a comparator on VOUT/3 with its hysteresis and
delay. Every rise of phase 2 (F4 rising, which pushes node 4's charge into VOUT) moves VOUT by
(Voc - VOUT)(1 - exp(-1/(f Rout C))), where C is the macro's own capacitance plus the load's and
f is 20 MHz, the clock at which Rout was taken. A slower tester clock therefore delivers the same
charge a cycle, as the pump does, and not the same current. Between cycles the two dividers, the
load current and, with EN low, the discharge switch drain VOUT.

## Parameters

| parameter | default | meaning |
|---|---|---|
| VOC | 5.612 V | open-circuit voltage of the pump alone (dividers excluded) |
| ROUT | 112.2 kOhm | output resistance of the pump at FCLK |
| COUT | 41.09 pF | capacitance on VOUT inside the macro |
| CLOAD | 20 pF | the load's capacitance |
| READY | 16 | ready count, CK cycles after EN |
| FCLK | 20 MHz | clock at which ROUT holds |
| RDIVIDER | 637.7 kOhm | both 3:1 dividers in parallel |
| HYSTERESIS | 9 mV | release below VREF at the tap |
| DELAY | 30 ns | comparator delay |
| RDISCHARGE | 7.3 kOhm | discharge switch with EN low |
| VDDMIN | 0.9 V | lowest supply at which the logic runs |
| TSTEP | 5 ns | time step of the drain between clock edges |

The defaults of VOC, ROUT, COUT and RDIVIDER are the model bench's figures at tt below (core
extracted), so an instance with no parameters is the typical macro; a chip simulation at another
corner passes that corner's figures. RDISCHARGE is a resistor that takes VOUT from 2.5 V to 0.1 V
in 1.8 us with 57 pF and 20 pF, the transistor figure of the 4/0.45 um hv NMOS at ss_hot (sized
before the bench measured 37 to 45 pF; with 41 pF it takes 1.4 us). HYSTERESIS and DELAY are the comparator's
design figures. VREF at 0 V makes the comparator stuck high, as on the transistors.

## How Voc, Rout and C are taken

The bench `model` (benches/model/model.tcl) runs four ngspice decks at each corner on the netlist
that signoff gives (nicop_core extracted, the other cells schematic), three at a time:

| run | what it does | figures |
|---|---|---|
| hold_low, hold_high | the core clocked with CMP low and VOUT held by a source at 1.2 V and at 2.4 V, with both dividers behind a sense source | mean pump current over ten whole periods from 1.31 us (the pump starts at 0.81 us), in two halves, and the dividers' current |
| charge | the core enabled but not clocked, VOUT held at 1.2 V, ramped to 2.4 V in 0.2 us and held | the charge the ramp takes, less the held current's share |
| startup | the whole macro with the regulation bench's stimulus (EN at 0.2 us, 20 pF, 5 uA fading below 0.1 V), stopped as soon as VOUT passes 2.40 V | EN at VDD/2 to VOUT at 2.40 V |

The two hold voltages are the middle and the top of the start-up range (0 to 2.4 V). The current
is read only after the nodes settle, and the two halves of the window must agree within 2 %. Voc
and Rout are the straight line through the two points, and RDIVIDER is 2.4 V over the dividers'
current. At ff_hot the pump's current rises with VOUT over the range (35.4 uA at 1.2 V, 38.6 uA at
2.4 V): below about half of the range the node differences are too small for the switches' gate
inverters, and the start-up diodes carry much of the charge. A line through those points has a
negative Rout, which the first version of the bench refused (its ff_hot run stopped there). The
slope is now floored at 1/(10 MOhm), so the pump becomes a current source of the two points' mean
current (Voc 372 V behind 10 MOhm). The floor was added after that run, so note that we had seen
the ff_hot transistor start-up by then. The negative-Rout line, tried once in Icarus, gave a
start-up 10.1 % slow. The rule leaves every corner with a falling current untouched (the tt and ss_cold runs came
before it and give the same figures under it).

We hold VOUT rather than load it with two currents because a held VOUT needs no settling
of the 60 pF output, so each hold run is 1.82 us. Nothing is taken from the start-up run that the
model is judged against. The bench then runs the model in Icarus (benches/model/startup_tb.sv)
with the same clock and enable, and prints the error of its start-up time against the transistors'.

The pump's current is far from linear over its whole range. At tt it falls from 36.8 uA at 1.2 V to
27.5 uA at 2.4 V, but at 3.15 V it can only be about 10 uA, since the core bench reads vopen
there with 5 uA of load and about 5 uA in the dividers. The line
through the start-up range therefore extrapolates to a Voc of about 6 V, well above what the pump
reaches. The model's VOC is that line's, which is right for start-up and for regulation near 2.5 V,
and too high for an unregulated output. The model is never used for vopen.

## Figures

`signoff sim signoff/nicop.toml model --corner CORNER --samples 0`, nicop_core extracted, the
dividers, comparator and test mux schematic. CPU is each ngspice run's user time.

| corner | Voc | Rout | C | RDIVIDER | start-up, transistors | start-up, model | error |
|---|---|---|---|---|---|---|---|
| tt | 5.612 V | 112.2 kOhm | 41.09 pF | 637.7 kOhm | 5.845 us | 5.535 us | -5.3 % |
| ss_cold | 4.724 V | 125.4 kOhm | 37.01 pF | 927.4 kOhm | 7.999 us | 7.635 us | -4.6 % |
| ss_hot | 4.701 V | 117.9 kOhm | 37.04 pF | 664.3 kOhm | 7.800 us | 7.385 us | -5.3 % |
| ff_cold | 6.686 V | 110.3 kOhm | 45.14 pF | 556.5 kOhm | 4.792 us | 4.535 us | -5.4 % |
| ff_hot | 8.358 V | 149.1 kOhm | 45.17 pF | 398.6 kOhm | 4.893 us | 4.785 us | -2.2 % |

These are the figures with the switches' turn-off kick, from the CI run of commit 32b7028 (the
model bench's command logs). The kicked pump's current falls with VOUT at every corner, ff_hot
included, so the 10 MOhm floor below no longer acts. The table before the kick, from the CI run of
ea9ce1d, read at tt Voc 5.963 V, Rout 129.6 kOhm and -7.4 %, and at ff_hot a current source of
37.0 uA (Voc 372 V behind the 10 MOhm floor) and +4.1 %; the error was within 10 % at every
corner then too.

CPU time of each run before the kick (the kick's CI run gave 82 to 96 s for a hold run, 4 to
16 s for the charge run and 334 to 589 s for the start-up run):

| corner | hold_low | hold_high | charge | startup | whole bench |
|---|---|---|---|---|---|
| tt | 74 s | 77 s | 10 s | 378 s | 539 s |
| ss_cold | 90 s | 94 s | 5 s | 529 s | 717 s |
| ss_hot | 69 s | 73 s | 4 s | 435 s | 582 s |
| ff_cold | 68 s | 69 s | 4 s | 286 s | 426 s |
| ff_hot | 68 s | 67 s | 4 s | 303 s | 441 s |

The start-up run is most of the cost: the whole macro at about 60 CPU s a simulated microsecond,
while it pumps. A maximum step of 2 ns in place of the regulation bench's 0.5 ns saved nothing
(392 s against 378 s at tt in a scratch run, start-up 6.349 us against 6.358 us), since the clock
edges set the time points, so the deck keeps the regulation bench's settings.

With the kick the model is fast at all five corners: in its first cycles, while its own nodes
charge from VDD less a threshold, the pump delivers less than the line through the settled
currents. The error stays within the specification's 10 % at every corner, with ff_cold
(-5.4 %) the closest to it. Before the kick the model was fast at four corners and slow at ff_hot
(the current source above), with tt (-7.4 %) the closest, and the five runs of the bench took
2,705 CPU s in all.

The bench exceeds the 600 CPU s a corner that we aimed at only at the slow corners, where the
start-up is longest (ss_cold 717 s).

## Circuit fault on the model's figures

tests/faults/stage2_cap_quarter.patch draws stage 2's capacitor at a quarter of its area (18.25 um
square), in spice/nicop_pump.spice and in layout/nicop_core.tcl alike. On a scratch copy with the
patch, LVS still matches (and fails with the layout patched alone) and DRC is clean.

| run, extracted core, patch applied | clean | with the fault |
|---|---|---|
| core bench at tt, vopen | 3.154 V | 2.446 V |
| core bench at ff_hot, vopen | 3.53 V | 2.648 V |
| model bench's hold runs at tt, Voc | 5.963 V | 3.729 V |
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
reg run at tt (extracted core, 2026-12-26) printed vout_avg = 1.935 V and no ngspice error, so
function_tt missed on a value; the clean deck's figures at tt were unchanged (vout_avg 2.488 V,
start-up 6.358 us, ripple 78.2 mV, ipeak 1.004 mA).

The switches' turn-off kick (design note on the turn-off kick) then made the pump stronger: with
the kick and the patch, the core bench reads vopen 2.848 V at tt and 2.564 V at ss_cold
(extracted, single runs, 2026-12-26). At tt its output at 5 uA now lies above the 2.5 V
regulation threshold, so function_tt can no longer be counted on to catch it. Since vopen is now met at every corner without the
fault, the fault went back to vopen in signoff/nicop_core.toml, where the core bench runs once a
corner.

In the CI runs of 08a8e22 and 32b7028 the clean core bench stopped in the solver at ff_cold, so
signoff again took no fault on vopen (the faulty copy itself read 2.536 V at ss_hot and 2.564 V at
ss_cold there, with values at all five corners). With 1 fF on every node of the core bench
(solver note), the CI run's clean decks ran through at every corner, and the fault's five decks
read 2.836 V at tt, 2.543 V at ss_cold, 2.521 V at ss_hot, 3.040 V at ff_cold and 2.853 V at
ff_hot (extracted, scratch runs of 2026-12-26), two of them below the row's 2.75 V. The CI run of
28113ec, which has that bench, caught the fault on vopen with the same five figures.
