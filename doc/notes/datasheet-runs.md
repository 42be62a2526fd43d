# The datasheet's runs

`make datasheet` runs the charge-control comparison and one reg run at tt, outside CI, and draws
the datasheet's plots from them. Each run is timed (bash `time`, user CPU of signoff sim, so the
extraction of the core is included, a few seconds of it). Three runs went at once, beside other
work on the machine, so the times are upper figures.

## The comparison deck

sweeps/datasheet/chargecontrol.sp clocks nicop_core without a stop into a resistor alone, as the
reference paper does, with 20 pF outside and the core's own 40 pF reservoir. It simulates 4.5 us
and reads 40 whole clock periods from 2.5 us. The shorted version comes from
sweeps/datasheet/charge_control_shorted.patch, applied to a copy of the project in
build/datasheet/copy, whose drawn core is built again there. Its extraction matches the patched
schematic in signoff's own netgen step ("Circuits match uniquely").

**The first start was far too high.** The deck first started VOUT at 4.6 V, a hand estimate
of the open-circuit voltage. The pump then delivered nothing: node 4 peaked at 4.17 V, below VOUT, so
the output diode never conducted, and at 10 MOhm VOUT just fell at 7.4 mV/us (the load alone on
60 pF). A start at 3.62 V rose at 26 mV/us, and the present version at 10 MOhm settled near
3.77 V. The deck now starts VOUT on a Thevenin estimate of 3.82 V behind 80 kOhm (3.79 V at
10 MOhm), a little below where it settles, so the pump always drives it up.

**The schematic settles lower.** Started like the extracted runs, the schematic pair at 10 MOhm
fell at 6 mV/us, the load's own rate (0.37 uA on 60 pF): the schematic core settles about 0.13 V
below the extracted one, and a start above that point settles only through the load. Its runs
now start from 3.68 V behind 80 kOhm (SCHEMATIC_VOC in the Makefile) and rise at 1.9 and
3.4 mV/us.

**How settled.** Two starts of the 10 MOhm run (present, extracted) read 3.661 V rising at
25.8 mV/us and 3.764 V rising at 2.0 mV/us. A single exponential through both points settles
at 3.773 V with a time constant of 4.4 us, so the residual slopes of 2 to 3.5 mV/us in the
datasheet's table leave 9 to 15 mV to settle. That time constant is well below the 9 us of
150 kOhm on 60 pF, since near the open-circuit voltage the pump's output resistance is only about
75 kOhm at tt (4.4 us on 60 pF).

## CPU

| run | view | simulated | CPU (user) |
|---|---|---|---|
| chargecontrol, present, no load | extracted | 4.5 us | 262 s |
| chargecontrol, present, 40 MOhm | extracted | 4.5 us | 260 s |
| chargecontrol, present, 10 MOhm | extracted | 4.5 us | 223 s |
| chargecontrol, shorted, no load | extracted | 4.5 us | 261 s |
| chargecontrol, shorted, 40 MOhm | extracted | 4.5 us | 219 s |
| chargecontrol, shorted, 10 MOhm | extracted | 4.5 us | 220 s |
| chargecontrol, present, 10 MOhm | schematic | 4.5 us | 179 s |
| chargecontrol, shorted, 10 MOhm | schematic | 4.5 us | 183 s |
| reg at tt, 5 uA | extracted | 12.5 us (to 2.5 us after the load step) | 525 s |

The whole of `make datasheet` is these nine runs, about 2,330 s of CPU, and took about
30 minutes of wall time three at a time. The trials of the starting value (ten runs of the same
deck, extracted, and two on the schematic) cost 153 to 318 s each.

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

## Again with the turn-off kick

`make datasheet` ran again on commit 45c0eee, niced beside a CI run, three runs at a time. User CPU
a run: 238 to 263 s for the extracted comparison runs, 173 and 184 s for the schematic pair, and
563 s for the reg run at tt. The kicked pump settles higher than the runs' start (3.82 V behind
80 kOhm), so they end rising 5 to 8.5 mV/us, where the first runs rose 2 to 3.5 mV/us. The
schematic and extracted cores now settle within 0.02 V of each other at 10 MOhm.
