# NICOP datasheet

NICOP makes a regulated 2.5 V supply from the 1.2 V core supply of IHP SG13G2, for the gates of a
2.4 GHz T/R switch. A four-stage Dickson pump with hv PMOS charge-transfer switches runs from a
20 MHz clock. Each plate driver draws from VDD through its own charge-control PMOS, which slows
every plate edge and so keeps the supply's current spikes small beside the synthesizer. A
comparator watches VOUT through a 3:1 divider and stops the pump clock when VOUT/3 reaches VREF
(skip mode).

Each switch's gate is driven by a small inverter between the neighbouring stage nodes. Switches 1
to 3 also get a turn-off kick, a copy of their plate's pre-driver coupled onto the gate through a
5 um MIM, so that they are off before the next plate rises even at the slow corner, where the
node-to-node difference that drives the inverter sits at the hv PMOS threshold.

Every figure below names its run and says whether it comes from the schematic or from the
extracted core (the pump core with its clock buffers, capacitance only, with the dividers,
comparator and test mux as schematic).

## Normal operation

With EN low the clock is stopped in the test mux, the plates are parked low, the comparator's
bias is off and VOUT is discharged to ground. REG is 0.

When EN is asserted, a ready counter in the clock buffer counts 16 clock cycles (0.8 us at
20 MHz) before it lets the pump run. During the count RUN and REG are held low, so the
comparator's bias can start without reaching the pump or the flag. The pump then runs until
VOUT/3 reaches VREF (0.833 V, so VOUT about 2.5 V), the comparator trips, REG is asserted and the
clock to the plates stops. The comparator's hysteresis lies below VREF, so the pump restarts
only once VOUT has drooped below the stop point. In regulation the pump runs in short bursts
whose spacing follows the load, which keeps the supply current low at light load.

![Start-up](datasheet_startup.png)

*Start-up from EN at tt (1.2 V, 27 C) into 5 uA and 20 pF, core extracted (the reg run at tt of
the CI run of b94d245). The dashed lines are the 2.40 V and 2.60 V limits.*

In that run the pump waits out the ready count, VOUT first reaches 2.40 V 5.85 us after EN, and
REG first rises 6.22 us after EN, which is 124 cycles of the 20 MHz clock. From REG's first rise
VOUT stays between 2.447 and 2.538 V. The output rows are read from REG's first rise, and out_max
already from the first 2.40 V crossing. Between that crossing and REG's first rise, the droop
between the last plate steps takes VOUT back to within about a millivolt of 2.40 V (2.401 V at tt
and at ss_hot, single reg runs for commit 75ea5b4, core extracted), and no row holds it above
2.40 V there. Over the three whole burst periods from the first REG rise at
5 uA the ripple is 80.2 mV, the mean supply current 76.6 uA and the peak 0.835 mA. Each
burst stops near 2.53 V, a few plate steps past the comparator's threshold, and the next starts
near 2.45 V:

![Regulation](datasheet_regulation.png)

*VOUT and REG in regulation at tt, 5 uA and 20 pF, core extracted (the same run). The load steps
to 0 uA 3 us after the first REG rise, and to 10 uA 2.5 us later.*

REG is a status output for the self-test sequencer and for the system. It is only meaningful
after the ready count and while EN is high.

## Stability and start-up

The regulation loop is hysteretic. The comparator's output gates the pump clock, and nothing in
the loop is a linear amplifier, so there is no phase margin to lose and no compensation. What the
loop settles into is a limit cycle between the comparator's release point and the point where the
last burst stops, and its amplitude is the ripple. The evidence for its stability is therefore the
ripple and output rows (ripple, out_min and out_max at every corner, the 10 uA window with the droop
after the load step, and out_min_mc and out_max_mc over ten mismatch samples from enable), all
read from the same reg runs.

The comparator is the only self-biased block. Its reference current is set by a resistor string
(rppd) from a diode-connected PMOS, so it has one operating point and needs no start-up circuit.
It must settle within the ready count, because RUN and REG are held low for those 16 cycles
(0.8 us) and the first decision after that has to be a real one. The comparator bench reads the
time from EN at VDD/2 until the tail current stays within 10 % of its final value (cmp.t_bias_us),
and the row cmp_bias_start holds it under 0.8 us at every corner. In the CI run of b94d245 it
read 0.35 us at ff_cold to 0.59 us at ss_hot (schematic comparator).

The pump starts from its start-up diodes. Each stage has a diode-connected hv PMOS beside its
charge-transfer switch, which carries the first cycles while the switch gates still have no
drive, so VOUT rises from 0 V without any help from outside. The startup row times this from EN to
2.40 V at every corner, with 20 pF and 5 uA, and regmc does the same for every mismatch sample.

## Test mode and self-test

With TM high the macro runs from the tester's clock TCLK in place of CLK, and the tap of a second
3:1 divider (div_test, its own unit so that the tester's load never reaches the regulation loop)
is switched onto ATEST through a transmission gate. ATEST then reads VOUT/3 into a tester load of
1 GOhm and 20 pF. With TM low ATEST is high impedance. TM has a weak pull-down, so a floating TM
means normal operation.

TCLK must run at 20 MHz, as CLK does. The pump's output current falls with its clock, so on a
slower TCLK the pump delivers less current and may not reach regulation at 5 uA. The test-mode
figures (the atest row) hold at 20 MHz only, which is where the atest bench runs.

ATEST sits behind the test tap's 280 kOhm, so on the tester's 20 pF it settles with a time
constant of 6.7 us at tt and 8.6 us at ss_cold (atest bench, single runs for commit 75ea5b4, core
extracted). It is within 1 % of VOUT/3 only some five time constants after VOUT reaches
regulation, about 43 us at ss_cold, and a tester that reads it sooner can fail a good part.

The self-test sequencer (rtl/nicop_seq.sv) checks that the pump starts in the expected time. It
counts clock cycles from the rise of EN to the first rise of REG, and raises PASS only if that
count lies inside a window of 20 to 400 cycles (1 to 20 us at 20 MHz). It synchronises EN and REG
with two flip-flops each and raises DONE on REG, or once the count passes 400 without it, in which
case PASS stays low. Taking EN low clears it.

The sequencer must run on the clock that the pump sees, CLK with TM low and TCLK with TM high. The
macro does not bring its selected clock out, so the integrator builds the same selection beside
it, a 2:1 clock mux (clk = TM ? TCLK : CLK) driven by the TM that drives the macro. On CLK alone
the sequencer passes a comparator stuck high in test mode. REG then rises after the 16 ready
cycles of TCLK, which with a tester clock four times slower than CLK (a tester off the 20 MHz
that test mode asks for) are 64 CLK cycles, inside the window. A plain mux may pass a runt pulse
when TM changes while both clocks run, so TM must change only while EN is low. The sequencer is
then held clear and the macro's ready counter is in reset, so a runt edge changes neither. A
glitch-free clock switch is needed only where TM must change with EN high.

Its bench runs, around the model, a good pump, a dead pump, one that regulates too early and one
too late, the stuck comparator in test mode with TCLK at a quarter of CLK, a re-enable and an EN
drop within the comparator's delay of a trip. On a driven REG it judges starts at 19, 20, 400 and
401 cycles and one without REG, EN pulses shorter than a period and a reset released with EN high.
It reads no failure, and its reset test finds no unknown output, on the RTL and on the routed
netlist. Through the kit's stock OpenROAD flow at the slow and fast corners with a 5 % derate,
which the flow reads back from the routed timing, it routes with no violation (figures in the
results table).

| sequencer port | direction | function |
|---|---|---|
| clk | in | the macro's selected clock (TCLK when TM = 1) |
| rst_n | in | asynchronous reset, active low |
| en | in | the macro's EN |
| REG | in | the macro's REG |
| pass | out | 1 when REG first rose 20 to 400 cycles after EN |
| done | out | 1 once the start has been judged |

### Restarts after an EN drop

Taking EN low stops the pump, clears the comparator and the ready count, and discharges VOUT
through the discharge switch, by about 5 mV a nanosecond near 2.5 V. After EN returns the pump
waits out the 16 ready cycles (0.8 us at 20 MHz) while the dividers and the load drain VOUT
further, so VOUT keeps falling until the pump resumes. A 30 ns drop while regulating at 0 uA
lowers VOUT by 0.17 V at tt and 0.13 V at ss_cold on the macro's transistors, measured from the
top of the last burst, and REG returns 25.6 and 28.8 cycles after EN (scratch deck of the reg
bench's macro with EN dropped for 30 ns, core extracted, commit 4cf3306).

| EN low | VOUT dip, 0 uA | VOUT dip, 5 uA | restart count, 0 uA | restart count, 5 uA |
|---|---|---|---|---|
| 5 ns | 0.08 V | 0.14 V | 19 (fails) | 24 |
| 30 ns | 0.21 V | 0.27 V | 25 | 32 |
| 100 ns | 0.55 V | 0.62 V | 41 | 50 |
| 1 us | 2.25 V | 2.35 V | 98 | 116 |
| 2 us | 2.48 V | 2.51 V | 105 | 122 |

*Model view at tt, Icarus, tests/seq/nicop_en_drop.sv for commit b94d245 (EN falls at a trip in
regulation, the 5 ns drop across a clock edge so that the sequencer sees it; the dip is VOUT at the
drop less the lowest VOUT until the restart is judged, and the count is the sequencer's count of
the restart). A start from 0 V counts 106 cycles at
0 uA and 122 at 5 uA.*

The sequencer sees a drop only if EN is low at a rising edge of its clock, so a restart is judged
only after EN has been low for at least one period of the selected clock (50 ns at 20 MHz). A
restart from a partly charged VOUT counts fewer cycles than a start from 0 V, and one within a few
nanoseconds of a trip gives REG close to the ready count, which fails the self-test with a good
pump. For the self-test to judge the pump's start-up, EN must be held low for at least 2 us
before the start, so that VOUT has discharged (below 30 mV in the model at tt; on transistors the
discharge switch takes VOUT from 2.5 V to 0.1 V in 1.8 us at ss_hot, schematic).

## Real-number model

model/nicop.sv is the macro's view for chip simulations, with the macro's ports and VDD, VREF,
VOUT and ATEST as reals. Its pump follows Dickson's equation with the input and the plates on the
supply, Vout = VDD (1 + N k) - Vt - N I/(f C) with k = C/(C + Cp) and N = 4, so its open-circuit
voltage follows VDD. Where VOUT is low it delivers at most the pump's current-limited current
IMAX. The model moves VOUT once a pump cycle, and the ready count, the RUN flop, the comparator
with its hysteresis and delay, the discharge and the test mode follow the circuit. The
comparator's delay is inertial and gated by EN, so an EN drop cancels a pending trip, as the
transistors clear the comparator with its bias.

The model bench takes k from the charge that the pump nodes and a lone stage capacitor take, Voc
and Rout from the core held at 2.4 V and 2.75 V (and Vt and C from those), and IMAX from the core
held at 1.2 V. A fit whose current does not fall with VOUT, or whose Voc lies above
VDD (1 + N), stops the bench. It then compares the model's start-up with the macro's on
transistors:

| corner | k | Vt | C | IMAX | Voc | start-up, transistors | start-up, model | error |
|---|---|---|---|---|---|---|---|---|
| tt | 0.928 | 0.955 V | 2.46 pF | 39.2 uA | 4.70 V | 5.894 us | 5.685 us | -3.6 % |
| ss_cold | 0.923 | 1.027 V | 2.24 pF | 28.0 uA | 4.04 V | 8.061 us | 7.885 us | -2.2 % |
| ss_hot | 0.918 | 0.965 V | 2.29 pF | 29.6 uA | 4.08 V | 7.900 us | 7.635 us | -3.4 % |
| ff_cold | 0.938 | 0.908 V | 2.60 pF | 49.5 uA | 5.36 V | 4.794 us | 4.685 us | -2.3 % |
| ff_hot | 0.934 | 0.844 V | 2.64 pF | 47.9 uA | 5.41 V | 4.895 us | 4.835 us | -1.2 % |

*Model bench in the CI run of commit b94d245, core extracted, the other blocks schematic; k, Vt, C,
IMAX and Voc from the transistors, the start-up of the model from Icarus.*

The line holds from about 1.8 V to 3.1 V. Above that the pump's current falls faster, so the
model's unregulated output at 5 uA (3.81 V at tt) lies about 0.3 V above the pump's (3.54 V at tt,
interpolated from core runs held at 3.5 V and 3.85 V, scratch runs for commit b94d245), and the
model serves start-up and regulation, not the unregulated output. Its default parameters are the
tt row.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply, VSS is the substrate |
| EN | in | VDD | 1 runs the macro; 0 stops the clock, parks the plates low, turns the bias off, discharges VOUT and clears REG |
| CLK | in | VDD | 20 MHz functional clock |
| TCLK | in | VDD | tester clock, used when TM = 1, 20 MHz as CLK (the pump delivers less current on a slower clock) |
| TM | in | VDD | test mode, weak pull-down: clock from TCLK, test tap to ATEST |
| VREF | in | 0.833 V | reference, driven while EN is high; a floating VREF stops the pump only with about 0.5 pF or more on the pin (below) |
| VOUT | out | 2.5 V | to the switch gates, up to 5 uA and 20 pF |
| ATEST | out | up to 1.1 V | VOUT/3 in test mode, high impedance otherwise |
| REG | out | VDD | 1 when VOUT/3 has reached VREF, held 0 during the ready count |

VREF is a comparator gate with a weak pull-down. With VREF lost the comparator reads VOUT as
regulated, so the pump stays stopped and REG rises with the ready count, which the self-test fails.
When EN rises, though, the comparator's input gate charge lifts a floating VREF, and the pump runs
until the pull-down has brought it back. How long it runs depends on the capacitance on the pin.
With 0.5 pF REG rose with the ready count at ff_hot. With 0.2 pF (a pad and its wire) it did so at
tt, but rose 1.09 us after EN at ff_hot, and with only the top level's 20 fF it rose 1.61 us
after EN at tt, with VOUT at 0.59 V. Both lie inside the self-test's window of 1 to 20 us, so the
self-test can pass a part whose VREF is open (vref0 bench with no load current, at tt and ff_hot
and in copies with the pin's capacitance changed, single runs for commit 75ea5b4, core
extracted).

## Charge control, shorted and present

Each plate's final inverter draws from VDD through a charge-control PMOS whose gate is low while
EN is high. Its on-resistance, about 0.85 of the plate driver's at every corner, and the 2 pF
stage capacitor set the plate's edge (6 to 9 ns at tt), so the charge for every edge is drawn from
the supply over several nanoseconds instead of in one spike. To see what it buys, we ran the pump
core with its charge control present and shorted, and compared the outputs it settles to at the
loads of the reference paper, the energy of each kind of edge and the peak supply current.

**Conditions.** The pump core with its clock buffers at tt (1.2 V, 27 C), extracted and on the
schematic, clocked at 20 MHz without a stop (CMP held low, EN high), `make datasheet`, run for commit
b94d245. VOUT is held by a source at 3.78, 3.83
and 3.88 V, and the deck reads the current that the pump delivers into it. The output that a load
R settles to is where that current equals VOUT/R. Each held voltage runs twice, with the pump's nodes
started 0.1 V below and 0.1 V above the core bench's line, so that the two runs bracket the settled
current. The shorted version is sweeps/datasheet/charge_control_shorted.patch applied to a copy of
the project: every plate PMOS takes its source straight from VDD in the schematic, and a Metal3
strap joins each charge-control node to VDD in the drawn core, which is then extracted again.

We hold VOUT because a free-running output does not settle within reach near the top of the pump.
There the output diode works in weak inversion, and the delivered current falls e-fold for every
30 to 60 mV of VOUT, so into no load the output creeps up by some 75 mV for every tenfold of time,
and into 40 MOhm its time constant is about 20 us.

| charge control | view | 3.78 V | 3.83 V | 3.88 V |
|---|---|---|---|---|
| present | extracted | 1.349, 1.350 uA | 0.306, 0.242 uA | 0.126, 0.123 uA |
| shorted | extracted | 1.586, 1.643 uA | 0.766, 0.692 uA | 0.198, 0.265 uA |
| present | schematic | 0.440, 0.656 uA | 0.171, 0.189 uA | 0.031, 0.026 uA |
| shorted | schematic | 1.726, 1.245 uA | 0.130, 0.507 uA | 0.008, 0.002 uA |

*Delivered current with VOUT held, from the start below and the start above; make datasheet, tt.*

| charge control | view | into 40 MOhm | residual | into 10 MOhm | residual |
|---|---|---|---|---|---|
| present | extracted | 3.896 V (beyond 3.88 V) | 58 mV | 3.820 V | 23 mV |
| shorted | extracted | 3.917 V (beyond 3.88 V) | 15 mV | 3.858 V | 15 mV |
| present | schematic | 3.847 V | 15 mV | 3.797 V | 12 mV |
| shorted | schematic | 3.845 V | open | 3.824 V | open |

*Settled output, from the currents above; the residual is half the shift of the crossing between the
currents' low and high ends (half the starts' difference, or half a run's change between the halves
of its window, whichever is larger), plus its change when taken between 3.78 and 3.88 V. "Open":
the low end reaches no current. Into no load the output has no settled value (see above).*

Only the present extracted core at 3.78 V settled within its run (its starts agree within 0.1 %);
elsewhere the pump's nodes are still moving after 2.2 us, and the residuals are 12 to 58 mV. At
every held voltage the shorted core delivers more current than the present one, and into 10 MOhm
the extracted present core settles 38 mV lower (3.820 against 3.858 V), which is the sum of the two
residuals. So the output is likely lower with the charge control, as the paper finds, but by how much
is not yet measured to 10 mV.

| charge control | view | F2, F4 falling | F1, F3 rising | F1, F3 falling | F2, F4 rising | clock only, rise | clock only, fall | peak |
|---|---|---|---|---|---|---|---|---|
| present | extracted | 0.715 pJ | 2.687 pJ | 0.774 pJ | 2.338 pJ | 0.190 pJ | 0.161 pJ | 0.838 mA |
| shorted | extracted | 0.702 pJ | 2.577 pJ | 0.728 pJ | 2.318 pJ | 0.189 pJ | 0.159 pJ | 2.250 mA |
| present | schematic | 0.404 pJ | 2.545 pJ | 0.435 pJ | 2.191 pJ | 0.023 pJ | 0.024 pJ | 0.662 mA |
| shorted | schematic | 0.390 pJ | 2.414 pJ | 0.394 pJ | 2.003 pJ | 0.025 pJ | 0.026 pJ | 2.381 mA |

*Energy drawn from VDD over each edge's window, the mean of 34 periods and of both starts, VOUT held
at 3.83 V; peak core supply current over the same periods. make datasheet, tt.*

Each CK edge makes one phase fall and then the other rise. Its falling window runs from the CK edge
at VDD/2 to the rising phase's pre-driver (x1 or x2) at VDD/2, which turns that phase's plate PMOS
on, and so carries the clock logic's own spikes and, on F1's fall, node 1's refill through switch 0.
The rising window runs from there to the next CK edge. Clock only is a CK edge with the pump
stopped (RUN low) and every plate at rest. The four windows of a period add up to the mean supply
current times VDD times 50 ns within 0.1 %.

The rising edges draw about four fifths of the energy, and the charge control changes them by 1 to
9 %, of the order of what the two versions' different delivered currents account for. Charging a
capacitor through a resistor draws the same charge, and so the same energy, from the supply
whatever the resistor is; only the place where the energy is lost moves, into the charge-control
PMOS in place of the plate PMOS. What the resistor changes is how fast the charge is drawn: the peak
falls by a factor of 2.7 on the extracted core and 3.6 on the schematic. A clock edge with the
plates at rest costs 0.16 to 0.19 pJ extracted and eight times less on the schematic, whose core
carries no wire loads of its own.

![Supply current at the clock edges](datasheet_edge_current.png)

*Core supply current over two clock periods at tt, VOUT held at 3.83 V, extracted, charge control
present and shorted (the runs from below of the table above).*

With the charge control shorted, the highest peaks are the rising plate edges (2.25 mA). With it
present the rising edges stay near 0.5 mA, and the highest peaks are the narrow spikes at the start
of each clock edge, before any plate moves, which the charge control does not reach.

### The clock-edge spikes

In regulation the macro's peak supply current is set by those spikes, not by the plates. To split
it, the reg bench's deck runs with every block's VDD behind its own 0 V source in a copy of the
netlist (sweeps/datasheet/spikes.tcl), and the table gives each block's current at the instant of
the highest supply current in reg's 5 uA window:

| block | ff_cold, before (1.642 mA, F3 rising) | ff_cold, before, next edge (1.539 mA, CK falling) | tt, before (0.923 mA, CK falling) | ff_cold, after (1.406 mA, CK falling) |
|---|---|---|---|---|
| plates F1 and F3, through their charge control | 0.889 mA | -0.248 mA | -0.143 mA | -0.223 mA |
| regulation flag | 0.570 mA | -0.001 mA | -0.001 mA | 0.000 mA |
| kicks K1 and K3 | -0.004 mA | 0.552 mA | 0.330 mA | 0.584 mA |
| pre-drivers | 0.004 mA | 0.543 mA | 0.323 mA | 0.573 mA |
| G1L | 0.000 mA | 0.539 mA | 0.323 mA | 0.304 mA |
| clock buffers | 0.023 mA | 0.158 mA | 0.086 mA | 0.156 mA |
| ready counter's flops | 0.009 mA | 0.069 mA | 0.042 mA | 0.069 mA |
| comparator | 0.077 mA | 0.016 mA | 0.012 mA | 0.016 mA |
| the rest | 0.074 mA | -0.089 mA | -0.049 mA | -0.073 mA |

*spikes bench of make datasheet (reg's deck to 0.3 us after its step to 0 uA, 5 uA window), core
extracted, "before" on the circuit of 4cf3306, "after" with the clock-edge change.*

At each CK fall that ends a phase-1 pulse, five cells on a1 rise at once: the pre-drivers x1 and x3,
the kicks K1 and K3 and G1L, which was an inv_2. And when the comparator tripped during a rising
plate edge, the regulation flag, an and2_2 on the comparator's slow output, added 0.57 mA of crowbar
current. The flag is now a nor2_1 of run_d and ready_n (the same CMP AND ready, with only the RUN
gate's NOR on the slow edge) and G1L an inv_1. reg's ipeak falls from 1.642 to 1.403 mA at ff_cold
and from 0.923 to 0.839 mA at tt (design note on the clock-edge spikes).

Note that VOUT is held at 3.78 to 3.88 V in these runs, far above anything the regulated macro
sees, because the comparison runs the pump open loop, as the paper does, so these are simulation
figures only.

**The reference paper.** The paper "Diode Based Charge Pump Design using 0.35um Technology"
introduces the charge-control PMOS on a six-stage diode Dickson pump (1 pF stages, 1 MHz clock of
1.2 V amplitude, 1.2 V supply). Its simulated figures (section V, and section VI for the ratios)
are:

| load | output, without | output, with | transition power, without | transition power, with |
|---|---|---|---|---|
| none | 5.693 V | 5.537 V | 340.5 uW | 28.85 uW |
| 10 MOhm | 3.729 V | 3.16 V | 471.5 uW | 54.02 uW |
| 40 MOhm | 4.716 V | 4.611 V | 37.05 uW | 16.82 uW |

The paper finds the output 2 to 15 % lower with the charge control, because each stage loses the
PMOS's Vds, and a transition power 2.2 to 11.8 times lower. Our held runs point the same way for
the output, about 1 % lower into 10 MOhm on the extracted core, but that is not resolved beyond
the residuals above. Our edge energy changes by only 1 to 9 %, because our charge control sits in
the plate driver's supply, not in series with the pump capacitor. The paper's transition power is
read during the clock transition alone. Its nearest counterpart here is the peak supply current,
which the charge control lowers 2.7 times on the extracted core.

## Results

From the CI run of commit b94d245 (the README's table): signoff/nicop_core.toml SIGNOFF PASS, and
signoff/nicop.toml every row met but atest and atest_mc, each of which lost one run to a solver
stop.
The pump core with its clock buffers is extracted (capacitance only) in every
transistor figure, and the dividers, comparator and test mux are schematic with estimated wire
loads. Worst over the five corners unless stated.

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| out_min | at least 2.40 V, from REG's first rise | 2.447 V | 2.439 V | ss_hot | met |
| out_max | at most 2.60 V, from the first 2.40 V crossing | 2.538 V | 2.544 V | ff_cold | met |
| out_min_mc | at least 2.40 V from REG's first rise, 10 samples | | 2.437 V | tt sample 5 | met (regmc, from enable) |
| out_max_mc | at most 2.60 V from the first 2.40 V crossing, 10 samples | | 2.543 V | tt sample 3 | met (regmc, from enable) |
| startup | at most 20 us | 5.85 us | 8.00 us | ss_cold | met |
| ipeak | at most 2.0 mA | 0.835 mA | 1.402 mA | ff_cold | met |
| ripple | at most 120 mV | 80.2 mV | 91.8 mV | ff_hot | met |
| idd | at most 200 uA, tt | 76.6 uA | | | met |
| atest | within 1 % | -0.176 % | -0.176 % | tt | not signed off: the ff_cold run stopped on 'timestep too small' at 2.45 us; the other four met |
| atest_mc | within 1 %, 10 samples | | -0.46 % | tt sample 5 | not signed off: sample 9 stopped on 'timestep too small' at 5.0 us; the other nine met |
| idd_off (stretch) | at most 1 uA, ff_hot | | 1.111 uA | ff_hot | missed: the off bench's 4 us reading (0.875 uA) is not settled, and settled the macro draws 1.111 uA from VDD (transients of the off deck for commit 75ea5b4, core extracted, disabled-current note) |
| out_*_10u (stretch) | 2.40 to 2.60 V, 120 mV at 10 uA | 2.439 V, 2.522 V, 81.7 mV | 2.428 V, 2.527 V, 91.5 mV | ss_hot, ff_cold, ff_hot | met (reg's third window) |
| vnode_max | at most 3.3 V, fast corners | | 3.218 V | ff_cold | met |
| cmp_offset | sigma at most 3 mV, 30 samples | 0.999 mV | | | met |
| cmp_bias_start (the project's) | at most 0.8 us | 0.47 us | 0.59 us | ss_hot | met |
| function_tt | 2.40 to 2.60 V, tt | 2.491 V | | | met |
| function | 2.40 to 2.60 V | 2.491 V | 2.483 V | ss_hot | met |
| atest_dc (the project's) | within 1 % | -0.029 % | -0.042 % | ss_cold | met |
| vopen (nicop_core) | at least 2.75 V | 3.267 V | 2.931 V | ss_hot | met (core bench cut to 5.4 us, so a reading still rising) |
| drive_2v75 (nicop_core, the project's) | surplus at least 0 uA with VOUT held at 2.75 V | 14.54 uA | 5.95 uA | ss_hot | met |
| model_startup | error at most 10 % | 3.55 % | 3.55 % | tt | met (ss_cold 2.18, ss_hot 3.35, ff_cold 2.27, ff_hot 1.23 %; model on Dickson's equation against the extracted core) |
| seq_bench | no failed check | 0 | | | met (model, and driven REG) |
| seq_reset | no unknown output | 0 | | | met (Icarus, RTL) |
| flow_violations | none | 0 | | | met (routed) |
| flow_setup | slack at least 0 | 38.98 ns | | slow | met (routed with extracted parasitics) |
| flow_hold | slack at least 0 | 0.102 ns | | fast | met |
| flow_derate (the project's) | at least 5 % | 5.00 % | | | met (read back from the routed timing) |
| flow_netlist_bench, flow_netlist_reset (the project's) | no failed check, no unknown output | 0, 0 | | | met (routed netlist, the kit's cell models, Icarus) |

## The drawn core

![nicop_core](nicop_core.png)

The pump core with its clock buffers is 251.5 x 228.7 um, drawn in Magic on the kit's device
generators (layout/nicop_core.tcl).
