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

*Start-up from EN at tt (1.2 V, 27 C) into 5 uA and 20 pF, core extracted
(`signoff sim signoff/nicop.toml reg --corner tt --at iload=5u`, the reg run of
`make datasheet`). The dashed lines are the 2.40 V and 2.60 V limits.*

In that run the pump waits out the ready count, VOUT first reaches 2.40 V 5.85 us after EN, and
REG first rises 6.21 us after EN, which is 124 cycles of the 20 MHz clock. After start-up VOUT
stays between 2.449 and 2.534 V. Over the three whole burst periods from the first REG rise at
5 uA the ripple is 81.0 mV, the mean supply current 76.4 uA and the peak 0.918 mA. Each
burst stops near 2.53 V, a few plate steps past the comparator's threshold, and the next starts
near 2.45 V:

![Regulation](datasheet_regulation.png)

*VOUT and REG in regulation at tt, 5 uA and 20 pF, core extracted (the same run). The load steps
to 0 uA 3 us after the first REG rise.*

REG is a status output for the self-test sequencer and for the system. It is only meaningful
after the ready count and while EN is high.

## Test mode and self-test

With TM high the macro runs from the tester's clock TCLK in place of CLK, and the tap of a second
3:1 divider (div_test, its own unit so that the tester's load never reaches the regulation loop)
is switched onto ATEST through a transmission gate. ATEST then reads VOUT/3 into a tester load of
1 GOhm and 20 pF. With TM low ATEST is high impedance. TM has a weak pull-down, so a floating TM
means normal operation.

The self-test sequencer (rtl/nicop_seq.sv) checks that the pump starts in the expected time. It is clocked by the macro's selected clock, so TCLK in test mode. It counts clock
cycles from the rise of EN to the first rise of REG, and raises PASS only if that count lies
inside a window of 20 to 400 cycles (1 to 20 us at 20 MHz). Taking EN low clears it. Clocking the
sequencer from the selected clock matters in test mode: a comparator stuck high would raise REG at
the end of the ready count, and a count taken on a faster CLK while the tester runs TCLK slowly
could land inside the window and pass a dead pump.

The sequencer synchronises EN and REG with two flip-flops each and raises DONE on REG, or once
the count passes 400 without it, in which case PASS stays low. Its bench around the model
(tests/seq/) runs a good pump, a dead pump, one that regulates too early and one too late, the
stuck comparator in test mode with TCLK at a quarter of CLK, and a re-enable, and reads no
failure; its reset test in Icarus finds no unknown output. Through the kit's stock OpenROAD flow
at the slow and fast corners with a 5 % derate it routes with no violation (figures in the
results table).

| sequencer port | direction | function |
|---|---|---|
| clk | in | the macro's selected clock (TCLK when TM = 1) |
| rst_n | in | asynchronous reset, active low |
| en | in | the macro's EN |
| REG | in | the macro's REG |
| pass | out | 1 when REG first rose 20 to 400 cycles after EN |
| done | out | 1 once the start has been judged |

## Real-number model

model/nicop.sv is the macro's view for chip simulations, with the macro's ports and VDD, VREF,
VOUT and ATEST as reals. Its pump is a Thevenin source, Voc = Vin + N Vclk C/(C+Cp) - Vt behind
Rout = N/(f C), that moves VOUT once a pump cycle, and the ready count, the RUN flop, the
comparator with its hysteresis and delay, the discharge and test mode follow the circuit. The
model bench takes Voc and Rout at each corner from two core runs with VOUT held at 1.2 V and 2.4 V,
and C from a charge run, and compares the model's start-up with the macro's on transistors:

| corner | Voc | Rout | C | start-up, transistors | start-up, model | error |
|---|---|---|---|---|---|---|
| tt | 5.610 V | 112.6 kOhm | 41.09 pF | 5.849 us | 5.535 us | -5.4 % |
| ss_cold | 4.716 V | 125.2 kOhm | 37.01 pF | 8.052 us | 7.635 us | -5.2 % |
| ss_hot | 4.702 V | 118.0 kOhm | 37.04 pF | 7.851 us | 7.385 us | -5.9 % |
| ff_cold | 6.710 V | 111.5 kOhm | 45.14 pF | 4.793 us | 4.585 us | -4.3 % |
| ff_hot | 8.398 V | 150.4 kOhm | 45.17 pF | 4.894 us | 4.785 us | -2.2 % |

*Model bench in the CI run of commit a9b007f (hold runs under a truncation factor of 20, the
macro's start-up run under regmc's setting; solver note), core extracted, the other blocks
schematic; Voc, Rout and C from the transistors, the start-up of the model from Icarus.*

Voc is the line through the start-up range, so it lies far above what the pump reaches open loop
(3.37 V at 5 uA at tt): the model serves start-up and regulation, not the unregulated output.
Its default parameters are the tt row.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply, VSS is the substrate |
| EN | in | VDD | 1 runs the macro; 0 stops the clock, parks the plates low, turns the bias off, discharges VOUT and clears REG |
| CLK | in | VDD | 20 MHz functional clock |
| TCLK | in | VDD | tester clock, used when TM = 1 |
| TM | in | VDD | test mode, weak pull-down: clock from TCLK, test tap to ATEST |
| VREF | in | 0.833 V | reference; a gate with a weak pull-down, so a floating VREF stops the pump |
| VOUT | out | 2.5 V | to the switch gates, up to 5 uA and 20 pF |
| ATEST | out | up to 1.1 V | VOUT/3 in test mode, high impedance otherwise |
| REG | out | VDD | 1 when VOUT/3 has reached VREF, held 0 during the ready count |

## Charge control, shorted and present

Each plate's final inverter draws from VDD through a charge-control PMOS whose gate is low while
EN is high. Its on-resistance, about 0.85 of the plate driver's at every corner, and the 2 pF
stage capacitor set the plate's edge (6 to 9 ns at tt), so the charge for every edge is drawn from
the supply over several nanoseconds instead of in one spike. To see what it buys, we ran the pump
core with its charge control present and shorted, at the three loads of the reference paper.

These runs, and the start-up and regulation plots above, were made by `make datasheet` on commit
45c0eee, whose circuit is the present one with the switches' turn-off kick.

**Conditions.** The pump core with its clock buffers, extracted, at tt (1.2 V, 27 C), clocked at
20 MHz without a stop (CMP held low, EN high). VOUT carries the core's own 40 pF reservoir, 20 pF
outside and the load resistor alone, with no dividers. VOUT starts by `.ic` a little below
where it settles (3.82 V behind 80 kOhm). Each run simulates 4.5 us and every figure is read
over the 40 whole clock periods from 2.5 to 4.5 us. The shorted version is
sweeps/datasheet/charge_control_shorted.patch applied to a copy of the project: every plate PMOS
takes its source straight from VDD in the schematic, and a Metal3 strap joins each
charge-control node to VDD in the drawn core, which is then extracted again.

The edge energy is the energy drawn from VDD over the window divided by its 80 clock edges. The
slope is the mean VOUT over the second microsecond of the window less that over the first. With
the output's time constant of about 4.4 us near these voltages, a slope of 3 mV/us leaves about
13 mV to settle (design note on the datasheet's runs). With the kick the pump settles higher than
the runs' start, so they still rise 5 to 8.5 mV/us at the end, which leaves 20 to 40 mV to settle.

| load | charge control | VOUT | slope | supply current | edge energy | peak supply current | node 4 peak |
|---|---|---|---|---|---|---|---|
| none | present | 3.821 V | +8.2 mV/us | 108.0 uA | 3.24 pJ | 0.927 mA | 4.26 V |
| none | shorted | 3.822 V | +8.5 mV/us | 106.3 uA | 3.19 pJ | 2.252 mA | 4.27 V |
| 40 MOhm | present | 3.814 V | +5.6 mV/us | 108.8 uA | 3.26 pJ | 0.927 mA | 4.26 V |
| 40 MOhm | shorted | 3.811 V | +7.5 mV/us | 105.3 uA | 3.16 pJ | 2.254 mA | 4.27 V |
| 10 MOhm | present | 3.799 V | +7.2 mV/us | 103.6 uA | 3.11 pJ | 0.927 mA | 4.25 V |
| 10 MOhm | shorted | 3.794 V | +5.1 mV/us | 104.7 uA | 3.14 pJ | 2.249 mA | 4.27 V |

*Extracted core at tt, `make datasheet` (signoff sim sweeps/datasheet.toml chargecontrol
--at rload=..., in the project and in its patched copy).*

The charge control leaves the output and the energy alone and cuts the peak supply current by a
factor of 2.4. At 20 MHz every plate settles within its half period whether or not the charge
control is there, so the pump moves the same charge. Charging a capacitor through a resistor
draws the same charge, and so the same energy, from the supply whatever the resistor is. Only
the place where the energy is lost moves, into the charge-control PMOS in place of the plate
PMOS. What the resistor does change is how fast the charge is drawn, and so the spike that the
synthesizer sees. The two versions' edge energies differ by up to 3 %, in either direction, which is
within what the runs' unfinished settling leaves open.

On the schematic the same pair at 10 MOhm gives:

| load | charge control | VOUT | slope | supply current | edge energy | peak supply current | node 4 peak |
|---|---|---|---|---|---|---|---|
| 10 MOhm | present | 3.782 V | +5.1 mV/us | 89.4 uA | 2.68 pJ | 0.726 mA | 4.20 V |
| 10 MOhm | shorted | 3.796 V | +10.3 mV/us | 87.0 uA | 2.61 pJ | 2.397 mA | 4.28 V |

*Schematic at tt, `make datasheet` (the same bench with `--schematic`, VOUT started from
3.68 V behind 80 kOhm).*

The schematic core now settles close to the extracted one (3.78 against 3.80 V at 10 MOhm; the
gap was 0.13 V before the turn-off kick, and neither gap has been traced) and draws 14 % less
energy an edge, and there the charge control cuts the peak by a factor of 3.3. Its runs still
start from 3.68 V behind 80 kOhm.

![Supply current at the clock edges](datasheet_edge_current.png)

*Core supply current over two clock periods at tt into 10 MOhm, extracted, charge control present
and shorted (the 10 MOhm pair of the table above).*

The plot also shows where each peak lies. With the charge control shorted, the highest peaks are
the rising plate edges (2.25 mA in the table, from the simulator's own points). With it present,
the rising plate edges stay near 0.5 mA, and the highest peaks, 0.93 mA in the table, are narrow
spikes at the start of each clock edge, before any plate moves. The charge control does not reach
them, and the shorted version shows them too. What draws them has not been split up in these
runs; the plot is read by eye.

Note that in these runs VOUT and node 4 are far above anything the regulated macro sees (node 4
peaks at 3.16 V in the reg run at tt), because the comparison runs the pump open loop, as the
paper does. Node 4 is then above the specification's 3.3 V node limit, so these are simulation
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
PMOS's Vds, and a transition power 2.2 to 11.8 times lower. We see neither of the two: our charge
control sits in the plate driver's supply, not in series with the pump capacitor, and our plates
settle fully, so no stage loses voltage to it, and our edge energy does not change. The paper's
transition power is read during the clock transition alone. Its nearest counterpart here is the
peak supply current, and that is where we do see the gain (2.4 times lower).

## Results

From the CI run of commit a9b007f, SIGNOFF PASS for both configurations (the README's table).
The pump core with its clock buffers is extracted (capacitance only) in every
transistor figure, and the dividers, comparator and test mux are schematic with estimated wire
loads. Worst over the five corners unless stated.

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| out_min | at least 2.40 V | 2.449 V | 2.437 V | ff_hot | met |
| out_max | at most 2.60 V | 2.534 V | 2.546 V | ff_hot | met |
| out_min_mc | at least 2.40 V, 10 samples | | 2.441 V | tt sample 5 | met (regmc, from enable) |
| out_max_mc | at most 2.60 V, 10 samples | | 2.551 V | tt sample 9 | met (regmc, from enable) |
| startup | at most 20 us | 5.85 us | 8.00 us | ss_cold | met |
| ipeak | at most 2.0 mA | 0.923 mA | 1.639 mA | ff_cold | met |
| ripple | at most 120 mV | 80.9 mV | 99.2 mV | ff_hot | met |
| idd | at most 200 uA, tt | 76.4 uA | | | met |
| atest | within 1 % | -0.085 % | -0.098 % | ff_cold | met |
| atest_mc | within 1 %, 10 samples | | -0.41 % | tt sample 2 | met |
| idd_off (stretch) | at most 1 uA, ff_hot | | 0.888 uA | ff_hot | met |
| out_*_10u (stretch) | 2.40 to 2.60 V, 120 mV at 10 uA | 2.437 V, 2.523 V, 83.7 mV | 2.428 V, 2.528 V, 91.5 mV | ff_hot, ff_cold, ff_hot | met (reg's third window) |
| vnode_max | at most 3.3 V, fast corners | | 3.212 V | ff_cold | met |
| cmp_offset | sigma at most 3 mV, 30 samples | 0.999 mV | | | met |
| function_tt | 2.40 to 2.60 V, tt | 2.491 V | | | met |
| function | 2.40 to 2.60 V | 2.491 V | 2.483 V | ss_hot | met |
| atest_dc (the project's) | within 1 % | -0.030 % | -0.042 % | ss_cold | met |
| vopen (nicop_core) | at least 2.75 V | 3.277 V | 2.945 V | ss_hot | met (ss_cold 2.963 V, ff_cold 3.582 V, ff_hot 3.535 V; core bench cut to 5.4 us, so a reading still rising) |
| drive_2v75 (nicop_core, the project's) | surplus at least 0 uA with VOUT held at 2.75 V | 14.77 uA | 6.25 uA | ss_hot | met (vopen's limit as a current, 5 uA and both dividers drawn; ss_cold 6.55 uA, ff_cold 23.95 uA, ff_hot 23.16 uA) |
| model_startup | error at most 10 % | 5.37 % | 5.94 % | ss_hot | met (ss_cold 5.18, ff_cold 4.35, ff_hot 2.22 %; model against the extracted core, whose start-up run now takes regmc's setting) |
| seq_bench | no failed check | 0 | | | met (model) |
| seq_reset | no unknown output | 0 | | | met (Icarus, RTL) |
| flow_violations | none | 0 | | | met (routed) |
| flow_setup | slack at least 0 | 38.98 ns | | slow | met (fast 39.45 ns, routed with extracted parasitics) |
| flow_hold | slack at least 0 | 0.102 ns | | fast | met (slow 0.594 ns) |

## The drawn core

![nicop_core](nicop_core.png)

The pump core with its clock buffers is 251.5 x 228.7 um, drawn in Magic on the kit's device
generators (layout/nicop_core.tcl).
