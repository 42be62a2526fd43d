# The crossings of the ranges

Each block's shortest bench ran once at four corners that the five sign-off corners leave out
(sweeps/crossings.toml, `make crossings BENCH=...`), with the drawn core extracted and the other
blocks on their schematics. They are outside CI. The corner names give process, temperature,
supply and the passives.

| crossing | process | supply | temperature | rhigh, rppd | MIM |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs | bcs |
| ff_hot_lv | ff | 1.08 V | 105 C | bcs | wcs |
| ss_cold_passive_fast | ss | 1.08 V | -40 C | bcs | wcs |
| ff_cold_passive_slow | ff | 1.32 V | -40 C | wcs | bcs |

These runs are of the circuit with the switches' turn-off kick, as it stands after the CI-time
work that landed in commit 624bbba: one `signoff sim sweeps/crossings.toml BENCH --corner X` each,
on the decks that CI runs. reg, clkbuf and cmp ran on the decks of commit 7f83a2e,
whose circuit and those three decks the later commits leave as they are; core and atestdc ran on
their decks of 624bbba, and atest on its final deck but with a truncation factor of 20,
which the bench dropped afterwards (solver note; at ff_cold_passive_slow a scratch run with
ngspice's 7 read the same -0.245 %). The earlier version of this note, from before the kick,
is in the history; its vopen and atest stops no longer occur.

Commit b94d245 changed the clock buffer (the regulation flag a nor2_1 of run_d and ready_n, G1L
an inv_1; clock-edge spikes note) and ramped VREF with the supplies in reg's deck. The benches
that hold the clock buffer were run again at the four crossings on that commit: clkbuf, core,
corehold and reg. atest and atestdc were not run again, since they read the dividers' ratio and
neither divider changed. cmp holds no part of the clock buffer. Its crossings ran again, at
ff_cold_passive_slow in a fresh clone's `make crossings BENCH=cmp` of commit 0315529 and at the
other three for commit b94d245, with the figures of the table below to the digits given.

## Whole macro (reg)

| crossing | start-up | VOUT min / max (5 and 0 uA) | ripple | ipeak | node peak | 10 uA: min / max, ripple |
|---|---|---|---|---|---|---|
| ss_cold_hv | 5.30 us | 2.456 / 2.545 V | 89.9 mV | 0.969 mA (1.071) | 3.279 V | 2.442 / 2.526 V, 83.1 mV |
| ff_hot_lv | 6.80 us | 2.439 / 2.521 V | 77.2 mV | 0.760 mA (0.842 before) | 3.029 V | 2.431 / 2.511 V, 76.1 mV |
| ss_cold_passive_fast | 7.50 us | 2.454 / 2.521 V | 67.6 mV | 0.497 mA (0.651) | 3.187 V | 2.445 / 2.513 V, 68.1 mV |
| ff_cold_passive_slow | 5.05 us | 2.457 / 2.544 V | 86.4 mV | 1.398 mA (1.532) | 3.214 V | 2.447 / 2.530 V, 83.3 mV |

*Run again on the clock-edge change, commit b94d245, core extracted; the figures in brackets are
the runs of 7f83a2e before it.The runs at ss_cold_hv and ss_cold_passive_fast are on reg's
final deck, with VREF ramped; the other two were started before that change, whose first 20 ns
are the only difference. At ss_cold_hv the deck that held VREF while VDD was 0 failed its
operating point with the new flag (solver note); the final deck found it at once. The runs
shared the machine with the CI run of b94d245, so their CPU times are not given.*

Every row of reg holds at every crossing. The node peak at ss_cold_hv is the highest of all runs:
the 3.3 V limit applies at the fast corner only, but a slow part at the high supply comes close
to it.

## Test mode (atest, atestdc)

| crossing | atest (settled ratio, fit) | settling time constant | atestdc (static ratio) | atest CPU s |
|---|---|---|---|---|
| ss_cold_hv | +0.024 % | 8.72 us | -0.042 % | 522 |
| ff_hot_lv | +0.022 % | 3.65 us | -0.019 % | 483 |
| ss_cold_passive_fast | +0.015 % | 5.33 us | -0.026 % | 548 |
| ff_cold_passive_slow | -0.245 % | 9.64 us | -0.043 % | 445 |

The atest CPU times are from runs with eight or more others at once. A shorter atest deck (four
0.75 us intervals) found no settling to fit at ff_cold_passive_slow; the bench keeps its six 1 us
intervals (atest-reading note).

## Clock buffer (clkbuf)

| crossing | gap / stagger | narrowest pulse | block peak | CPU s |
|---|---|---|---|---|
| ss_cold_hv | 5.67 / 3.95 ns | 14.3 ns | 1.13 mA (1.27 before) | 343 |
| ff_hot_lv | 5.31 / 3.07 ns | 14.0 ns | 0.91 mA (1.01) | 394 |
| ss_cold_passive_fast | 8.18 / 4.71 ns | 9.8 ns | 0.69 mA (0.69) | 300 |
| ff_cold_passive_slow | 4.82 / 3.51 ns | 15.7 ns | 1.66 mA (1.82) | 342 |

*Run again on the clock-edge change (regulation flag a nor2_1 of run_d and ready_n, G1L an
inv_1; clock-edge spikes note), commit b94d245, schematic clock buffer; the figures in
brackets are the runs of 7f83a2e before it.*

At ss_cold_passive_fast the larger MIM of the stage capacitor (cap wcs) slows F4, and F4's high
pulse is only about 10 ns there, because the non-overlap gap (8.2 ns) and the stagger (4.7 ns)
take half of the 25 ns half period. F4 falls before it reaches 95 %, so the bench's settling
figures, which rest on that instant, are not printed there, and stage 4 moves less charge a
cycle. The regulated rows still hold at that crossing (reg, above), and the unregulated output is
2.995 V (core, below). The case cannot be a row: the configuration's corners move the passives
with the transistors. It stands in signoff/pending (passives:clkbuf_f4).

The block peak, the clock buffer's own supply peak with ideal plates, is no row; the macro's
ipeak at the same crossings is in the reg table.

## Comparator (cmp)

| crossing | offset | hysteresis | delay | pair Vds at 0.833 V | bias ready |
|---|---|---|---|---|---|
| ss_cold_hv | -0.39 mV | 7.98 mV | 19.5 ns | 0.553 V | 0.46 us |
| ff_hot_lv | -0.97 mV | 10.34 mV | 26.1 ns | 0.102 V | 0.50 us |
| ss_cold_passive_fast | -0.10 mV | 7.68 mV | 22.3 ns | 0.366 V | 0.44 us |
| ff_cold_passive_slow | -0.87 mV | 7.15 mV | 18.6 ns | 0.446 V | 0.40 us |

The bench carries 1 fF on every node since commit 086c4ae (solver note) and runs through at all five
sign-off corners and all four crossings. At ff_hot_lv the input pair keeps 0.10 V of Vds at the
0.833 V reference (0.05 V at 0.9 V common mode), low but above the 0.06 V that the bias tap move
of the first crossings run mended; offset, hysteresis and delay are in family with the other
crossings. The bias is ready within 0.50 us everywhere, inside the 0.8 us ready count.

## Pump core (core)

vopen is the lowest VOUT over the bench's last 0.5 us (4.9 to 5.4 us), from a start at 2.7 V.

| crossing | vopen | slope | node 4 peak | source-to-well / gate-drain-to-well forward bias | CPU s |
|---|---|---|---|---|---|
| ss_cold_hv | 3.493 V (3.504 before) | +133 mV/us | 4.245 V | 0.696 / 0.581 V | 681 |
| ff_hot_lv | 2.986 V (2.995) | +59 mV/us | 3.492 V | 0.481 / 0.415 V | 478 |
| ss_cold_passive_fast | 2.988 V (2.995) | +58 mV/us | 3.660 V | 0.647 / 0.482 V | 691 |
| ff_cold_passive_slow | 3.517 V (3.526) | +129 mV/us | 4.189 V | 0.621 / 0.522 V | 560 |

*Run again on the clock-edge change, commit b94d245, core extracted; the figures in brackets
are the runs of 624bbba before it. The smaller G1L costs switch 1 a little drive, 7 to 11 mV of
vopen.*

The unregulated output meets the 2.75 V of vopen at every crossing. The node peaks of the
always-clocked core are no row: in the macro the comparator stops the pump at 2.5 V, and reg's node
peak stays within 3.279 V (above).

**A stop at ff_cold_passive_slow, mended.** With a truncation factor of 20, which would have cut
the core bench's time points by 30 % and ran 24 shifted ff_cold copies through, the run at
ff_cold_passive_slow stopped on 'timestep too small' at 5.16 us, reported at switch 0's well PNP,
and so did five of six copies with the clock's first edge moved by 0.1 to 0.6 ns. A truncation
factor of 7 ran the two copies that had stopped first through, and the core bench keeps 7 (solver
note). The final deck runs through there, so nothing fails and the case is not in signoff/pending; the
crossing cannot be a row (the passives against the transistors), so only this note's run holds it.

## Pump core held at 2.75 V (corehold)

The core configuration's bench for its own row drive_2v75 (added after commit eb0f525): the core
with VOUT held at 2.75 V, 5 uA and both dividers, and the pump's surplus current over ten clock
periods (scratch `signoff sim sweeps/crossings.toml corehold` runs of the final deck, truncation
factor 20 with 1 fF; core extracted, dividers on their schematic).

| crossing | surplus at 2.75 V | dividers' current | CPU s |
|---|---|---|---|
| ss_cold_hv | 17.93 uA (18.14 before) | 2.97 uA | 114 |
| ff_hot_lv | 8.64 uA (8.90) | 6.90 uA | 131 |
| ss_cold_passive_fast | 8.34 uA (8.54) | 4.94 uA | 133 |
| ff_cold_passive_slow | 18.59 uA (18.82) | 2.97 uA | 147 |

*Run again on the clock-edge change, commit b94d245, core extracted.*

Every crossing runs through and meets the row (at least 0), as vopen above meets 2.75 V.

## What the crossings add to the lists

- clkbuf at ss_cold_passive_fast: F4 falls before 95 %; pending, passives:clkbuf_f4.
- core at ff_cold_passive_slow: stopped under a truncation factor of 20, runs under 7, which
  the bench keeps; nothing left to list.
- The crossings at the supply's ends (ss_cold_hv, ff_hot_lv) met every row with no stop, so no
  row with `at` was added.
