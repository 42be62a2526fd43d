# The ATEST reading hid most of a ratio error

**Seen.** The design review of the first circuit (finding C2) planted a test divider 2 % off in
ratio and read atest at -1.10 % at tt and -0.75 % at ss_cold, where the row passed with the slip
in. The bench started ATEST and the test tap by `.ic` at the value a perfect divider gives, and
averaged from 2 to 10 us while ATEST still settled with a time constant of 5.7 us (tt) to 8.9 us
(ss_cold) behind the tap's 280 kOhm and the tester's 20 pF. Only the settled part of a ratio error
showed, 47 to 62 % of it.

**First fix, dropped.** ATEST started 4 % off on purpose and the settled value was extrapolated
from three equal windows (Aitken's rule), with VOUT's mean taken over whole bursts. At tt it gave
+0.18 %, but at ss_cold the pump, weak there, ran one burst from 0.8 us to past the end of the
7.5 us run, so there were no whole bursts to average and VOUT was not steady, which the rule needs.

**Fix.** The tap and ATEST are one node of about 21 pF behind the divider, so over any interval
the change of ATEST is a linear sum of the integrals of VOUT and ATEST and of VOUT's own change
(through the speed-up capacitor). The bench prints ATEST and VOUT at the bounds of six 1 us
intervals from 1.5 us and their integrals over each, and benches/atest_settled.tcl fits the three
coefficients by least squares. Their ratio is the settled ratio, whether or not VOUT is steady.
ATEST still starts 4 % high, so the fit always has a settling to work on. The script has tests on
closed-form cases (tests/atest_settled.tcl), and in a scratch deck of an ideal first-order divider
(850 and 415 kOhm, 0.5 and 0.9 pF, 20 pF behind 4 kOhm, VOUT ramping 20 mV with 30 mV of modulated
ripple) it read -1.578 % against the exact -1.608 %, and 5.99 us against 5.97 us.

| run (schematic) | before (2 to 10 us mean) | fit |
|---|---|---|
| tt, divider as drawn | +0.10 % | +0.008 %, tau 6.09 us (the three-window rule gave +0.18 %) |
| ss_cold, divider as drawn | +0.21 % | -0.035 %, tau 8.80 us |
| ss_cold, test divider 2 % low (fault patch) | -0.75 % (review run) | -1.999 %, tau 8.59 us |

The bench is also shorter: 7.5 us in place of 10 us. The 2 % slip is the configuration's
[[fault]] atest_divider_slip, which CI ran at every corner on this bench up to commit 7f83a2e.

## A shorter span, tried and dropped; the slip fault on a DC bench

**Tried.** To cut CI's CPU time, a copy of the bench fitted four 0.75 us intervals from 1.5 us
(a 4.5 us run, 40 % shorter). At tt it read -0.023 % (scratch runs, core extracted as in
CI), and the slip fault -2.03 % at tt and -1.97 % at ss_cold. At the crossing
ff_cold_passive_slow the fit found no settling to work on and printed no figure. Over the same
run at that crossing, six 0.75 us intervals from 1.5 us read -0.15 %, five -0.96 %, four from
2.25 us -0.48 %, and the bench's own six 1 us intervals -0.245 %: the fit needs about six
intervals of roughly one settling time each before it is steady.

**What stands.** The bench keeps its six 1 us intervals from 1.5 us (7.5 us), under ngspice's
truncation factor of 7: a factor of 20 passed 24 shifted ff_hot copies, but its ff_cold run
stopped in the CI run of 624bbba (solver note). The slip fault, which reran five of
these runs in every CI run after the configuration's rows had ended, is aimed at a bench of its
own, atestdc: the macro idle with VOUT held at 2.5 V and TM high, ATEST into 1 GOhm, 5 us from
initial conditions, with the project's row atest_dc to the atest row's limits. It reads the same
static ratio that the fit extrapolates to: -0.030 % at tt against atest's -0.085 % (CI run of 8ea3022;
atestdc's figures here from scratch runs on the decks of eb0f525), -0.018 to -0.042 % over the five corners, and -2.017 to -2.040 % with the slip patch
in, about 10 CPU s a corner. The atest row still reads the ratio in operation, with the pump's
ripple and the mux, at every corner and over the ten mismatch samples.

