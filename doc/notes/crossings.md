# The crossings of the ranges

Each block's shortest bench ran once at four corners that the five sign-off corners leave out
(sweeps/crossings.toml, `make crossings BENCH=...`), with the drawn core extracted. They are
outside CI. The corner names give process, temperature, supply and the passives.

| crossing | process | supply | temperature | rhigh, rppd | MIM |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs | bcs |
| ff_hot_lv | ff | 1.08 V | 105 C | bcs | wcs |
| ss_cold_passive_fast | ss | 1.08 V | -40 C | bcs | wcs |
| ff_cold_passive_slow | ff | 1.32 V | -40 C | wcs | bcs |

Every figure below is from one `signoff sim` run of the commit after the logic row was drawn
(extracted core; the other blocks schematic). The comparator's cascode bias was changed after
these runs (below); the cmp rows give both.

## Whole macro (reg) and test mode (atest)

| crossing | start-up | VOUT min / max | ripple | ipeak | node peak | atest |
|---|---|---|---|---|---|---|
| ss_cold_hv | 5.66 us | 2.456 / 2.543 V | 86.4 mV | 0.874 mA | 3.284 V | -0.090 % |
| ff_hot_lv | 7.61 us | 2.438 / 2.523 V | 76.1 mV | 0.711 mA | 3.028 V | -0.007 % |
| ss_cold_passive_fast | 8.00 us | 2.454 / 2.521 V | 60.6 mV | 0.607 mA | 3.179 V | stopped on 'timestep too small' at 2.74 us (pnpMPA of switch 0) |
| ff_cold_passive_slow | 5.40 us | 2.456 / 2.543 V | 87.1 mV | 1.178 mA | 3.217 V | +0.065 % |

Every regulated row holds at every crossing. The node peak at ss_cold_hv, 3.284 V, is the
highest of all runs: the 3.3 V limit applies at the fast corner only, but a slow part at the high
supply comes within 16 mV of it.

## Clock buffer (clkbuf)

| crossing | gap / stagger | narrowest pulse | slowest plate (5-95 %) | block peak |
|---|---|---|---|---|
| ss_cold_hv | 5.63 / 3.99 ns | 14.3 ns | 7.02 ns | 0.996 mA |
| ff_hot_lv | 5.27 / 3.10 ns | 14.0 ns | 12.8 ns | 0.877 mA |
| ss_cold_passive_fast | 8.15 / 4.77 ns | 9.8 ns | F4 never reaches 95 % within its pulse | 0.692 mA |
| ff_cold_passive_slow | 4.79 / 3.54 ns | 15.7 ns | 5.76 ns | 1.27 mA |

At ss_cold_passive_fast the larger MIM of the stage capacitor (cap wcs) slows F4, and F4's high
pulse is only about 10 ns there, because the non-overlap gap (8.2 ns) and the stagger (4.8 ns)
take half of the 25 ns half period. F4 then falls before it settles, so stage 4 moves less charge
a cycle. The regulated rows still hold there (above). It is one more reason for the weak
unregulated output at the slow corners (vopen, signoff/pending): the gap and stagger scale with
the slow gates and rhigh, and a shorter gap at the slow corners is part of the next pump change.

## Comparator (cmp)

| crossing | offset | hysteresis | delay | pair Vds at 0.833 / 0.9 V, cascode bias three units down | the same, two units down |
|---|---|---|---|---|---|
| ss_cold_hv | -0.42 mV | 8.0 mV | 18 ns | 0.494 / 0.431 V | 0.552 / 0.490 V |
| ff_hot_lv | -1.29 mV | 10.3 mV | 24 ns | 0.061 / 0.023 V | 0.103 / 0.052 V |
| ss_cold_passive_fast | -0.17 mV | 7.6 mV | 20 ns | 0.326 / 0.266 V | 0.367 / 0.305 V |
| ff_cold_passive_slow | -0.90 mV | 7.2 mV | 18 ns | 0.381 / 0.318 V | 0.447 / 0.384 V |

At ff_hot_lv the input pair ran with 0.06 V of Vds, in triode: its threshold is low, so the tail
sits high, and the low supply pulls the folded cascodes' bias down. The comparator still worked
(offset, hysteresis and delay above), but with no margin. We moved the cascode bias tap one rppd
unit up. At the five sign-off corners that gives 0.334 V of pair Vds at tt, 0.365 V at ss_cold,
0.203 V at ss_hot (0.161 V before), 0.447 V at ff_cold and 0.287 V at ff_hot at 0.833 V, and the
PMOS current sources keep at least 0.16 V (ss_cold). The offset sigma over 30 samples at tt is
1.00 mV (1.01 mV before). The single run at ff_cold stopped on 'timestep too small' at 11.5 us,
after its pair Vds was read and before its offset, so ff_cold has no offset figure for the new bias.

## Pump core (core)

vopen is the lowest VOUT over the bench's last 2 us, and the slope is what is left of the settling.

| crossing | vopen | slope | node 4 peak |
|---|---|---|---|
| ss_cold_hv | 2.145 V | +348 mV/us, still rising fast | 3.568 V |
| ff_hot_lv | 2.893 V | +16 mV/us | 3.384 V |
| ss_cold_passive_fast | 2.231 V | -24 mV/us | 2.870 V |
| ff_cold_passive_slow | 3.461 V | +28 mV/us | 4.079 V |

The unregulated output is short at both slow crossings, as at ss_cold (signoff/pending, vopen).
The node peaks of the unregulated core (clock never stopped) are no row: in the macro the
comparator stops the pump at 2.5 V, and reg's node peak stays within 3.284 V (above).
