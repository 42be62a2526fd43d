# The datasheet's runs

`make datasheet` runs the charge-control comparison, the supply split of the reg bench at ff_cold
and tt, and one reg run at tt, outside CI, three at a time, and writes the datasheet's tables to
build/datasheet/tables.md (sweeps/datasheet/table.tcl, whose tests in table_test.tcl run first).
Each run is timed (bash `time`, user CPU of signoff sim, so the extraction of the core is
included).

## The comparison deck

sweeps/datasheet/chargecontrol.sp clocks nicop_core without a stop with VOUT held by a source at
3.78, 3.83 and 3.88 V, and reads the current that the pump delivers into it. The settled output into
a resistor R is where that current equals VOUT/R, so the three held runs give the outputs into
10 and 40 MOhm at once. Each held voltage runs twice, with the pump's nodes started 0.1 V below and
0.1 V above the core bench's line. The shorted version comes from
sweeps/datasheet/charge_control_shorted.patch, applied to a copy of the project whose drawn core is
built again there, and matches the patched schematic in signoff's own netgen step.

**Why VOUT is held.** The earlier deck let VOUT run free into the resistor from a start near
where it settles, and read 4.5 us. Every output then lay within 9 mV of its start while still
rising 5 to 8.5 mV/us. Two longer trials of the present core (extracted, tt, 6.9 us, 4cf3306 plus
the uncommitted changes of this work) show why that cannot be mended by fitting:

| trial | first 22 ns | 3 to 4 us | 4 to 5 us | 5 to 6 us |
|---|---|---|---|---|
| no load, from 3.92 V | falls to 3.896 V | 3.8973 V | 3.8981 V | 3.8989 V |
| 10 MOhm, from 3.81 V | falls to 3.785 V | 3.8045 V | 3.8071 V | 3.8100 V |

Neither slows down, so no decaying exponential goes through the three means. Near 3.8 to 3.9 V the
pump's output diode works in weak inversion: the delivered current, 0.49 uA at 3.82 V and 48 nA at
3.90 V in these runs, falls e-fold every 33 mV or so. At no load the output therefore creeps up by
about 75 mV for every tenfold of time and has no settled value within reach, at 40 MOhm its time
constant is about 20 us, and at 10 MOhm about 5 us; settling from both sides at 40 MOhm would take
some 100 us of simulated time per case. The first 22 ns lose 25 mV because the discharge switch
conducts until EN rises (ENB follows VDD up), so the `.ic` value was never the real start either.

**Whole patterns.** Held at 3.83 V, the pump delivers in a pattern about ten periods long: one
transfer of 1.0 to 1.4 uA (mean over two periods) and several of -0.2 to 0.4 uA. A first held trial
read its current over fixed halves of a 2 us window, and the halves differed by 30 % (0.342 against
0.248 uA) partly because they held different numbers of large transfers. The deck reads the current
from the first to the last rise of the delivered current through half its highest value. That
threshold found patterns of 34 ns on average in the present extracted core at 3.83 and 3.88 V, and
every half period (25 ns) elsewhere, so the windows are whole half periods at least, not always
whole patterns.

**Residual.** For each held voltage the table script takes the mean of the two starts and, as its
spread, the larger of half their difference and half of either run's change between the first and
second half of its patterns. The settled output is where ln I, taken straight between the two held
voltages around the crossing, meets ln(V/R). Its residual is half the shift of that crossing between
every current at the low and at the high end of its spread, plus the shift when the crossing is taken
between 3.78 and 3.88 V instead.

**Edge energy.** Over 34 whole periods, the deck integrates the energy from VDD over four windows
a period, named from the netlist: from each CK edge at VDD/2 to the rising phase's pre-driver (x1 or
x2) at VDD/2 falling, which turns that phase's plate PMOS on, the falling phase's window with the
clock logic's own spikes, and from there to the next CK edge the rising phase's window. CMP then
rises, RUN falls, and five more periods give the energy of a clock edge with every plate at rest.
The four windows add up to the mean supply current times VDD times 50 ns.

**What the held runs gave.** `make datasheet` on 4cf3306 plus the uncommitted changes of this work
(the clock-edge change included), tt, the 24 held runs three at a time in 50 minutes of wall time:

| charge control | view | 3.78 V | 3.83 V | 3.88 V |
|---|---|---|---|---|
| present | extracted | 1.349, 1.350 uA | 0.306, 0.242 uA | 0.126, 0.123 uA |
| shorted | extracted | 1.586, 1.643 uA | 0.766, 0.692 uA | 0.198, 0.265 uA |
| present | schematic | 0.440, 0.656 uA | 0.171, 0.189 uA | 0.031, 0.026 uA |
| shorted | schematic | 1.726, 1.245 uA | 0.130, 0.507 uA | 0.008, 0.002 uA |

*Delivered current, started below and above.*

Only the present extracted core at 3.78 V settled within the window (its starts agree within
0.1 %). Elsewhere the two starts differ by up to a factor of four, and the halves of one run by as
much, so the pump's nodes are still moving after 2.2 us. In the runs whose halves show both starts
converging (the present schematic at 3.78 V: 0.421 to 0.457 uA from below, 0.707 to 0.604 uA from
above), the gap between them shrinks with a time constant of about 1.3 us. The residuals of the
settled outputs are therefore 12 to 58 mV, or open, and a difference of 10 mV between present and
shorted is not yet shown. The cheapest cure we see is one run per start that steps vhold through
the three voltages, about 3 us each, rising for the start below and falling for the start above,
so that each step starts from the state of its neighbour instead of the core bench's line. It costs
about what the six runs of a case cost now (some 20 us of simulated time) and leaves each step 0.05 V
to settle instead of 0.1 V and a whole start-up; it was not run here.

## The supply split

sweeps/datasheet/spikes.tcl runs reg's own deck up to 0.3 us after its step to 0 uA with every
block's VDD behind its own 0 V source, in a copy of the run's netlist (probe_supply.tcl; design note
on the clock-edge spikes). The 0 V sources change no node voltage, though they can move the
simulator's time points a little, so its ipeak is read again beside the split.

## CPU

| run | view | simulated | CPU (user) |
|---|---|---|---|
| free-running trial, no load | extracted | 6.9 us | 780 s |
| free-running trial, 10 MOhm | extracted | 6.9 us | 770 s |
| held trial, 3.83 V | extracted | 4.4 us | 454 s |
| spikes at ff_cold, before the change of the clock-edge note | extracted | 8.5 us | 996 s |
| spikes at tt, before the change | extracted | 9.7 us | 1,086 s |
| held runs, present (six a view) | extracted | 3.6 us | 368 to 402 s |
| held runs, shorted | extracted | 3.6 us | 397 to 458 s |
| held runs, present | schematic | 3.6 us | 258 to 313 s |
| held runs, shorted | schematic | 3.6 us | 265 to 303 s |
| spikes at ff_cold, after the change | extracted | 8.5 us | 847 s |
| reg at ff_cold, after the change | extracted | 13.8 us | 1,319 s |
| reg at tt, after the change | extracted | 15.0 us | 1,411 s |

The 24 held runs took 8,370 s of CPU in all.

Every trial ran beside other work on the machine, with ten or more ngspice runs on eight cores at
times, so these are upper figures.

## The waveform file of the reg bench

`make sim` and the datasheet's start-up and regulation plots read VOUT, REG, EN and the supply
current from the reg bench itself, which writes them with `wrdata` after its measures. The cost
was measured on one reg run at tt (5 uA, core extracted), run twice at the same time on the same
machine: 642 s of user CPU without the file and 648 s with it (0.9 %, within the spread of two
runs that share a machine), and a file of 5.7 MB (62,500 time points). In CI, with 20 reg runs,
that is about 115 MB in build/ and no measurable time. The figures of both runs are the same to
the last digit.

`make sim` at tt (both reg runs, 5 and 10 uA, at once, then the plot) took 1,180 s of CPU and
633 s of wall time, and drew build/sim/startup_tt.png from the 5 uA run.
