# The charge-control PMOS did not set the edge

**Seen.** Each plate's final inverter draws from VDD through a charge-control PMOS (gate low
while EN = 1), which should set the charging time constant with the 2 pF stage capacitor. With
the 12 um charge control over a 6 um plate PMOS (8 over 4 um on F4), the charge-control PMOS took
only half of each plate's on-resistance: 0.52 at tt, 0.46 at ss_cold and 0.54 at ff_cold (share_fK
below). Shorting it only doubled the edge rate and raised the peak current by 41 % at tt.

**Cause.** The weak-pump fix widened the charge control to 12 um, until the plate PMOS itself
set the edge. The two devices were then about equal, and the plate PMOS also limits the current
early in each edge, while it is saturated.

**Fix.** We made the plate PMOS wide and the charge control narrow, keeping the sum, so the edge
is the same.

| plate | charge-control PMOS | plate PMOS |
|---|---|---|
| F1, F2, F3 | 7.5/0.3 um, 2 fingers (was 12/0.3 um) | 24/0.13 um, 4 fingers (was 6/0.13 um) |
| F4 | 5/0.3 um, 2 fingers (was 8/0.3 um) | 16/0.13 um, 4 fingers (was 4/0.13 um) |

We found the widths with a scratch copy of the clkbuf bench cut to 1.52 us, with ammeters at the
plates, at tt. With a 24 um plate PMOS, 6 um of charge control gave a 7.6 ns rise, 7 um 6.7 ns
and 8 um 5.9 ns against 6.4 ns before, and 7.5 um matched it. A 32 um plate PMOS was slower than
24 um: its gate loads the kit pre-driver.

**What the shares mean.** The clkbuf bench now prints two figures a plate. share_fK is the
charge-control PMOS's Vds over the drop from VDD to the plate when the plate passes 90 %. Both
devices are in their linear region there, so it is the charge control's part of the
on-resistance, which sets the time constant. share_pk_fK is the same ratio when the plate's
current first reaches 98 % of its peak. It stays below one half whatever the sizes, because the
plate PMOS's gate is at 0 V and its source must stay a threshold above it (0.7 to 0.8 V at tt,
body effect included) while the plate is still low. At the current peak the plate PMOS is
saturated, and it sets the current for the first few nanoseconds. A wider plate PMOS lowers its
source only slowly: from a DC sweep at tt (scratch), 24 um at 0.13 um carries 0.35 mA at 0.80 V
on its source and 0.10 mA at 0.70 V. To push share_pk above one half at ss_cold, the charge
control would have to sit between the plate PMOS and the plate, which would no longer draw from
VDD through it.

**Figures, clkbuf bench (schematic), final circuit.**

| corner | share_f1..f4 | share_pk_f1..f4 | settle_ns (F1 fall) | settle_f2_ns | settle_f4_ns | ipeak_ma | gap_min_ns | stagger_ns | pulse_min_ns |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.868 to 0.870 | 0.367 to 0.397 | 8.97 | 6.27 | 9.25 | 1.041 | 5.54 | 3.58 | 14.24 |
| ss_cold | 0.839 to 0.842 | 0.294 to 0.309 | 9.63 | 6.89 | 10.12 | 0.622 | 8.22 | 5.28 | 9.86 |
| ss_hot | 0.862 to 0.864 | 0.346 to 0.359 | 13.25 | 8.33 | 12.25 | 0.608 | 7.05 | 4.20 | 10.91 |
| ff_cold | 0.878 to 0.880 | 0.402 to 0.422 | 6.75 | 4.75 | 6.98 | 1.516 | 4.43 | 3.01 | 16.41 |
| ff_hot | 0.891 to 0.892 | 0.448 to 0.459 | 10.07 | 5.94 | 8.75 | 1.452 | 4.32 | 2.61 | 16.10 |

The gap exceeds the stagger by 1.4 ns or more at every corner. The narrowest pulse at the slow
corners is F4's steady width. With the old circuit the same bench gave share_f 0.518 at tt,
0.541 at ff_cold and 0.462 at ss_cold (scratch runs).

**Shorted and present.** The four charge-control PMOS were shorted by a patch to a scratch copy
of nicop_clkbuf (a 1 mOhm resistor from each source node to VDD), outside CI. Every run is
schematic. Settling is the bench's settle_fK_ns, the slower of rise and fall. With the charge
control shorted the fall sets it, so the table also gives the rise alone from the 1.52 us cut of
the bench. "Before" is the old pair of devices.

| tt | before, present | before, shorted | after, present | after, shorted |
|---|---|---|---|---|
| ipeak_ma (clkbuf bench) | 1.032 | 1.458 | 1.041 | 4.373 |
| settle_f2_ns, settle_f4_ns (clkbuf bench) | 6.40, 9.54 | 4.91, 4.91 | 6.27, 9.25 | 4.96, 4.93 |
| F2 and F4 rise, 5-95 % (cut bench) | 6.39, 9.53 ns | 2.96, 4.41 ns | 6.27, 9.25 ns | 0.78, 1.30 ns |

| ff_cold | before, present | before, shorted | after, present | after, shorted |
|---|---|---|---|---|
| ipeak_ma (clkbuf bench) | 1.543 | 2.203 | 1.516 | 7.504 |
| settle_f2_ns, settle_f4_ns (clkbuf bench) | 4.73, 7.12 | 3.83, 3.83 | 4.75, 6.98 | 3.86, 3.84 |
| F2 and F4 rise, 5-95 % (cut bench) | 4.75, 7.12 ns | 2.10, 3.17 ns | 4.75, 6.98 ns | 0.56, 0.96 ns |

The edge and the peak current are where they were, and the charge control now holds the peak
current to a quarter of what the plate PMOS alone would draw at tt, and a fifth at ff_cold.

**Regulated rows.** reg bench at 5 uA (`--at iload=5u`), final circuit, schematic:

| figure | tt | ff_cold | limit |
|---|---|---|---|
| reg.ipeak_ma | 0.787 | 1.281 | at most 2.0 |
| reg.ripple_mv | 63.9 | 71.5 | at most 120 |
| reg.vout_min | 2.448 V | 2.454 V | at least 2.40 V |
| reg.vout_max | 2.522 V | 2.535 V | at most 2.60 V |
| reg.t_start_us | 7.20 | 5.39 | at most 20 |
| reg.vnode_max | 3.132 V | 3.200 V | at most 3.3 V |
| reg.idd_ua | 76.1 | 84.8 | at most 200, tt |

The README's table (CI run of commit da55bd4, before the wells beside the core) gives 0.80 mA,
64 mV, 2.448 to 2.528 V and 7.01 us at tt, 1.25 mA of ipeak and 3.21 V of node peak at ff_cold.
reg still reads ipeak over a single burst.

## Shorted and present, held

The datasheet's comparison now holds VOUT and reads the pump's delivered current and the energy of
each kind of edge (note on the datasheet's runs). `make datasheet` on 4cf3306 plus the uncommitted
changes of this work, tt, both starts averaged:

| charge control | view | F2, F4 falling | F1, F3 rising | F1, F3 falling | F2, F4 rising | clock only, rise | clock only, fall | ipeak |
|---|---|---|---|---|---|---|---|---|
| present | extracted | 0.715 pJ | 2.687 pJ | 0.774 pJ | 2.338 pJ | 0.190 pJ | 0.161 pJ | 0.838 mA |
| shorted | extracted | 0.702 pJ | 2.577 pJ | 0.728 pJ | 2.318 pJ | 0.189 pJ | 0.159 pJ | 2.250 mA |
| present | schematic | 0.404 pJ | 2.545 pJ | 0.435 pJ | 2.191 pJ | 0.023 pJ | 0.024 pJ | 0.662 mA |
| shorted | schematic | 0.390 pJ | 2.414 pJ | 0.394 pJ | 2.003 pJ | 0.025 pJ | 0.026 pJ | 2.381 mA |

*VOUT held at 3.83 V; each falling window runs from the CK edge to the rising phase's pre-driver,
so it carries the clock logic's spikes.*

The rising edges draw about four fifths of the energy, and the charge control changes them by 1 to
9 %. That is of the order of what the two versions' different delivered currents in these runs
account for: (N + 1) times the difference at 3.83 V, 0.46 uA extracted, is 0.14 pJ a period against
the 0.19 pJ between the two totals. It changes the
peak by a factor of 2.7 extracted and 3.6 on the schematic. A clock edge with the plates at rest
costs 0.16 to 0.19 pJ on the extracted core and eight times less on the schematic, whose core has no
wire loads of its own.
