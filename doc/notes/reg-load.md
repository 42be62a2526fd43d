# The regulation bench dragged VOUT below ground

**Seen.** The first corner sweep of the reg bench: at ss_cold the operating point failed (gmin and
source stepping) and the run gave no figures; at tt the initial VOUT was about -0.6 V.

**Cause.** The 5 uA load was a plain current source from t = 0. With the pump waiting for its
ready count (and the supplies still ramping), nothing held VOUT up, so the source pulled it down
until the pump's junctions clamped it. A switch's gate draws no current at 0 V.

**Fix.** The sink fades out below 0.1 V (5 uA times tanh(VOUT / 50 mV)), as the pump start-up
bench already did. The same sweep also showed that at tt the bursts in regulation come about
2.5 us apart, so the load step moved from 15 us to 17 us and the 5 uA window is one whole burst
period.

**A zero instead of no figure.** In the CI run, mismatch sample 4 at tt started in 15.5 us, so its
first REG rise came after the load step; the 5 uA window then ran backwards and read 0 for the
mean, the ripple and the currents (no row used them for samples, but at a corner a zero would pass
ripple and ipeak). The window's figures are now measured and printed only when the first REG rise
comes before 16.9 us, so a late start leaves those rows without a value, which fails them.

**One burst read as the whole window.** The 5 uA window ran from the first REG rise to the second,
one burst period. Bursts differ (0.69 and 0.76 us apart at tt), and over every burst before the
load step the same run had given 1.051 mA and 73.8 mV against the printed 0.800 mA and 64.5 mV
(design review, finding C1). The load now steps 3 us after the first REG rise, timed by the bench
from REG itself, and the window spans every whole burst period from the first REG rise to the last
one before the step; the deck prints its start, end and number of periods. The run stops 2.5 us
after the step, so each run is as long as its own start-up needs: at tt (schematic, signoff sim of
this change) the window ran from 8.16 to 10.52 us over 3 periods, with ipeak 1.179 mA, ripple
73.1 mV and idd 80.2 uA, and the run ended at 13.7 us in place of 20 us.

**The 10 uA rows and the mismatch rows in their own runs.** The stretch rows at 10 uA had five reg
runs of their own and the mismatch rows ten more, each repeating the whole start-up: 15 of reg's
20 runs a CI run. Now the load steps on to 10 uA 2.5 us after the step to 0 uA, and the 10 uA rows
read that third window of the five corner runs: min and max from the step to the end, the droop
after it included, and ripple over the whole burst periods from the first REG rise after the step
to the last. The 5 uA and 0 uA figures end at the step to 10 uA. The window lasts 3 us, two burst
periods at ss_hot (1.10 to 1.27 us at 10 uA, the slowest corner), so one whole period falls in it
whatever the burst's phase at the step. A 5 us window reads deeper at ss_hot, where the third
burst after the step dipped lowest: 2.4272 V against 2.4382 V and 84.6 against 73.3 mV of ripple
(scratch runs of the same deck at t10 = 5 us and 3 us). Both meet the stretch limits, which gate
nothing, and the shorter window saves about 2 us of the macro a corner. The mismatch rows read
regmc, which shares reg's stimulus (benches/reg_stimulus.inc) and stops at the step to 10 uA, under
a looser solver setting (solver note).
