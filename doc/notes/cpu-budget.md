# CPU budget

CI has 120 minutes and may get a machine with two cores, so the CPU time of a whole
`signoff run` of both configurations is the budget that binds: about 14,000 CPU s fits two
cores, and the specification aims at 30 minutes on eight. One ngspice run uses one thread, and a
run's cost is the PSP evaluation of every device at every time point (about 8 ms a point for the
first circuit's 388 MOS devices), so device count and simulated time are the levers.

## What each lever gave

Measured one at a time on the schematic at tt, before they were combined.

| lever | measured on | before | after |
|---|---|---|---|
| own 20-transistor flip-flop for the kit's six 34-transistor ones and the clock gate (388 to 284 MOS in the macro) | core bench cut to 1 us, scratch copy | 30.5 CPU s, 8.5 ms a point | 17.1 CPU s, 5.5 ms a point |
| the same | clkbuf bench, 5 us | 183 CPU s | 115 to 122 CPU s |
| reg stops 5.5 us after the first REG rise (load step 3 us after it) instead of running 20 us | reg at tt | 20 us simulated | 13.7 us simulated (ends at 13.7 us, 639 CPU s before the compact logic) |
| atest fits the settling over 1.5 to 7.5 us instead of averaging to 10 us | atest at tt | 10 us, 522 s mean | 7.5 us, 333 s |
| the core bench in its own configuration, once a corner, not with the macro's rows | whole CI | 5 runs in nicop.toml | 5 runs in nicop_core.toml |
| a looser solver (reltol 3e-4) | short trials before the compact logic | | not taken: the core and atest benches stopped on 'timestep too small' |

The switches' turn-off kick was measured before it was taken: the reg bench at tt (its run at
5 uA and its run at 10 uA, extracted core, `signoff sim ... --samples 0` under /usr/bin/time, both
versions side by side with nothing else running) took 1,162 CPU s before the kick (commit
73b28c9) and 1,187 s with it (commit 8a92081), 2 % more. The kicked pump starts
0.5 us sooner at tt, so each run is shorter, but the three extra cells and their edges cost more a
time point.

## Each bench in a whole run

The CI run of commit 32b7028 for signoff/nicop.toml and that of 08a8e22 for the core bench
(`.ci/run` on a clean clone with an empty HOME, eight cores, nothing else running but, during the
run of 08a8e22, the datasheet's runs at the lowest priority), both with the switches' turn-off kick and the
core extracted in every bench. Times are from the run folders (deck written to log closed),
eight runs at once, so each is close to one core's CPU time; the model bench's CPU column is the
sum of its ngspice runs' user times from its own log.

| bench | simulated | runs | mean a run | longest | in all | rows |
|---|---|---|---|---|---|---|
| reg | until 5.5 us after the first REG rise, 22 us at most | 20: five corners, ten samples, five at 10 uA | 654 s (tt 581 s, ss_cold 766 s) | 1,256 s (ss_cold at 10 uA) | 13,076 s | out_*, startup, ipeak, ripple, idd, vnode_max, function* |
| atest | 7.5 us | 15: five corners, ten samples | 328 s (tt 328 s) | 400 s (ss_cold) | 4,918 s | atest, atest_mc |
| model | two 1.82 us core runs, a charge run, the macro to 2.40 V, the model in Icarus | 5, one a corner | 488 s wall, 513 to 790 s CPU | 715 s wall (ss_cold) | 2,438 s wall, 2,986 s CPU | model_startup |
| cmp | 14.5 us | 30 samples | 10 s | 14 s | 299 s | cmp_offset |
| off | 4 us | 1, ff_hot | 54 s | | 54 s | idd_off |
| flow | the stock flow on the sequencer, two threads | 1 | 86 s wall | | 86 s | flow_* |
| seq | Icarus, the bench and the reset test | 1 | under 1 s | | under 1 s | seq_bench, seq_reset |
| core (nicop_core.toml, run of 08a8e22) | 8 us | 5, one a corner | 445 s | 483 s (ss_cold) | 2,225 s | vopen |

Against the run of 15fc697 before the kick, reg went from 14,046 to 13,076 s: a run costs a
little more a time point (2 % at tt, measured above), but the slow corners now regulate and stop
early (ss_cold 921 to 766 s, its 10 uA run 1,612 to 1,256 s). atest went from 5,684 to 4,918 s.

The runs before the kick, from the CI run of commit 15fc697:

| bench | simulated | runs | mean a run | longest | in all | rows |
|---|---|---|---|---|---|---|
| reg | until 5.5 us after the first REG rise, 22 us at most | 20: five corners, ten samples, five at 10 uA | 702 s (tt 574 s, ss_cold 921 s) | 1,612 s (ss_cold at 10 uA, which never regulates within 22 us) | 14,046 s | out_*, startup, ipeak, ripple, idd, vnode_max, function* |
| atest | 7.5 us | 15: five corners, ten samples | 379 s (tt 336 s) | 608 s (ss_cold) | 5,684 s | atest, atest_mc |
| model | two 1.82 us core runs, a charge run, the macro to 2.40 V, the model in Icarus | 5, one a corner | 496 s wall, 426 to 717 s CPU | 690 s wall (ss_cold) | 2,482 s wall, about 2,700 s CPU | model_startup |
| cmp | 14.5 us | 30 samples | 11 s | 14 s | 343 s | cmp_offset |
| off | 4 us | 1, ff_hot | 52 s | | 52 s | idd_off |
| flow | the stock flow on the sequencer, two threads | 1 | 113 s wall (97 s user in a single run) | | 113 s | flow_* |
| seq | Icarus, the bench and the reset test | 1 | 1 s | | 1 s | seq_bench, seq_reset |
| faults of nicop.toml | atest_divider_slip (atest at five corners) and seq_window_reversed | 6 | | | 746 s wall | |
| core (nicop_core.toml) | 8 us | 5, one a corner | about 480 s | | 556 s wall | vopen |
| faults of nicop_core.toml | well_on_input_node (LVS) and stage2_cap_quarter (the core bench at five corners) | | | | 1,054 s wall | |

That run took 1 h 35 min of wall time and 30,227 CPU s (user time of the whole `.ci/run`,
532 % of one core on average). It failed only because signoff refused the stage 2 capacitor fault
on vopen (design note on the model). In the CI run of ea9ce1d that fault reruns one reg run at tt
in place of five core runs, and the faults of nicop.toml took 1,294 s of wall time.

## The run of 28113ec

The CI run of commit 28113ec (`.ci/run` on a clean clone with an empty HOME, eight cores, nothing
else running but two op-only scratch runs of the reg deck, about 3 s in all) took 1 h 38 min of wall time and 32,319 CPU s (user), with both configurations at
SIGNOFF PASS. Its decks for signoff/nicop.toml are those of 32b7028 (a comment and the model's
defaults aside) and gave the same figures, yet
every bench's runs took longer (times from the run folders, eight runs at once):

| bench | runs | mean a run | longest | in all | the same in 32b7028 |
|---|---|---|---|---|---|
| reg | 20 | 751 s (tt 626 s, ss_cold 850 s) | 1,460 s (ss_cold at 10 uA) | 15,026 s | 13,076 s |
| atest | 15 | 414 s (tt 374 s) | 456 s (ss_cold) | 6,211 s | 4,918 s |
| model | 5 | 585 s wall | 816 s (ss_cold) | 2,923 s wall | 2,438 s wall |
| cmp | 30 | 13 s | 15 s | 399 s | 299 s |
| off | 1 | 64 s | | 64 s | 54 s |
| flow | 1 | 100 s wall | | 100 s | 86 s |
| core (nicop_core.toml, now 1 fF on every node) | 5 | 548 s | 585 s (ss_cold) | 2,741 s | 2,225 s (08a8e22, 100 aF) |
| faults of nicop.toml | | | | 897 s wall | |
| faults of nicop_core.toml (the stage 2 fault now judged: five core runs) | | | | 1,025 s wall | |

The same decks took 15 to 33 % longer than in the run of 32b7028, so this machine's speed moved
between the two runs, and a difference between CI runs of less than that says nothing about a
change. The core bench's 1 fF was measured side by side before it was taken (solver note: at most
about 10 % a core run). The new cost in the run is the stage 2 capacitor fault, now judged: five
more core runs.

## The levers of the design review's D1 (runs for commits 624bbba to a9b007f)

Each measured on one run, side by side with the run it replaces, before it was taken. The CPU
times are from scratch runs of the signoff decks (extracted core) with seven or more other
ngspice runs at once, as in CI, so they are higher than a run alone.

| lever | measured on | before | after |
|---|---|---|---|
| the 10 uA rows read a third window of reg's five corner runs (locked rows moved) | reg | five 10 uA runs of their own, each with the whole start-up (1,460 s the longest in the run of 28113ec) | none; each corner run about 3 us longer (the 10 uA window) |
| the mismatch rows read regmc, reg's stimulus to the end of the 0 uA window | reg's ten samples | ten reg runs with a 10 uA window | ten regmc runs, 3 us shorter each (regmc's tt sample 4 under reg's setting: 1,069 s) |
| regmc's solver setting | regmc, tt sample 4 | reg's setting, 1,069 s | reltol 3e-4 with 1 fF, 685 s (counted, solver note) |
| atest: truncation factor 20 in place of 7 | atest at tt, 7.5 us | 34,436 points, 655 s, err_pct -0.085 % | 24,453 points, 503 s, -0.012 %; taken in 624bbba, dropped in 8ea3022 (its ff_cold run stopped in CI) |
| core cut from 8 us to 5.4 us (window 4.9 to 5.4 us) | core at tt, nicop_core.toml | 55,382 points, 822 s, vopen 3.366 V | 36,426 points, 530 s, vopen 3.277 V |
| the model's hold runs: truncation factor 20 | model at tt | 134.9 and 134.6 s (its start-up run 543 s in the same run) | 113.7 and 113.3 s (start-up 604 s: a busier machine); model_startup 5.31 % in both |
| the divider-slip fault aimed at atestdc | the faults of nicop.toml | five atest runs (7.5 us) after the rows have ended | five atestdc runs, about 10 s each |
| both configurations side by side (`make test`) | the whole run | nicop_core.toml after nicop.toml | both at once, each with -j of every core |

Tried and not kept: a truncation factor of 20 in atest (above), reltol 1e-3 in regmc (it stopped in CI's own sample 4; solver note), a
truncation factor of 20 in the core bench (it stopped at the crossing ff_cold_passive_slow), and
four 0.75 us intervals in atest (the fit failed at ff_cold_passive_slow; atest-reading note).
The reg bench keeps its setting, since it reads the edge current (solver note).

## The runs of 624bbba and 8ea3022

Both on a clean clone with an empty HOME, eight cores, nothing else running (`.ci/run` under
/usr/bin/time). The run of 624bbba failed only on atest's ff_cold run, which stopped under a
truncation factor of 20 (solver note); it took 1 h 12 min of wall time and 31,810 CPU s (user,
734 % of one core on average). Commit 8ea3022 puts atest back at 7 and changes nothing else
that CI runs. Its run took 1 h 12 min 5 s of wall time and 31,052 CPU s (user, 720 %), with both
configurations at SIGNOFF PASS.

Each run's CPU time in the run of 8ea3022 is the user time of its ngspice process, sampled every
5 s from /proc while CI ran (so each run lacks at most its last 5 s); thirteen to sixteen runs
went at once for most of the run. One op-only scratch run of 34 CPU s ran beside it and is left
out.

| bench | runs | mean a run | longest | in all | rows |
|---|---|---|---|---|---|
| reg | 5, one a corner | 1,263 s | 1,650 s (ss_cold) | 6,315 s | out_*, startup, ipeak, ripple, idd, vnode_max, out_*_10u, function* |
| regmc | 10 samples at tt | 639 s | 672 s | 6,387 s | out_min_mc, out_max_mc |
| atest | 15: five corners, ten samples | 527 s | 673 s (ss_cold) | 7,912 s | atest, atest_mc |
| model | 20 ngspice runs, four a corner | 220 s | 902 s (the ss_cold start-up) | 4,407 s | model_startup |
| cmp | 30 samples | 12 s | 17 s | 370 s | cmp_offset |
| off | 1, ff_hot | 74 s | | 74 s | idd_off |
| atestdc | 5, one a corner | 5 s | 6 s | 25 s | atest_dc |
| fault atest_divider_slip | atestdc at five corners | 4 s | 6 s | 21 s | |
| core (nicop_core.toml) | 5, one a corner | 520 s | 549 s (ff_cold) | 2,598 s | vopen |
| fault stage2_cap_quarter | core at five corners | 497 s | 529 s (ff_cold) | 2,484 s | |
| all ngspice runs | | | | 30,594 s | |

The other 458 CPU s of the run are the own tests, the layout, DRC, LVS, extraction, the flow, the
Icarus runs and signoff itself. signoff's own times: nicop.toml spec 4,297 s and faults 15 s of
wall time; nicop_core.toml spec 907 s and faults 1,229 s, side by side with it.

Against the run of 28113ec (32,319 CPU s, 1 h 38 min): the five 10 uA runs and the atest fault's
five runs are gone, the core runs are a third shorter, and the two configurations overlap, which
took 26 minutes off the wall time; but every macro run cost more CPU time in this run (reg at tt
1,146 s against 626 s there, with the 10 uA window 3 us longer), so the CPU sum barely
moved. How much of that is this machine's speed, which moved by 15 to 33 % between earlier runs,
is not known.

## The CI run of eb0f525 failed, and what followed

The CI run of commit eb0f525 (docs and comments on the decks of 8ea3022) failed after 5,274 s
with exit 2. The part of its output on record ends with the core configuration's SIGNOFF PASS
and the pending list, so the failed item is not known from it. Its decks are those of
8ea3022, whose run here passed, and runs repeat exactly on this machine (solver note), so a
stopped run is unlikely; but that machine was slower: the core configuration's spec and faults
took 1,155 and 1,747 s there against 907 and 1,229 s here (27 and 42 % longer), and reg's
ss_cold run, 38.6 minutes of wall time here with thirteen to sixteen runs at once, would have
crossed its 50-minute time-out at that speed. So:

- reg's time-out is 90 minutes and the model bench's 45 (its ss_cold run took 17.8 minutes here);
- `make test` prints every configuration's failed checks with their items and its last line
  again after all the logs, so that the end of CI's output names what failed;
- tried and dropped: the core configuration at nice 5 beside the macro's, so that its runs would
  fill what the macro's leave. signoff's time-outs are of wall time, and in the CI run of fc47126
  the core bench's five runs, starved by the macro's, passed their 30 minutes ('ngspice had not
  finished after 30 minutes'); that run was stopped, and commit a9b007f runs both
  configurations at one priority again.

Measured before they were taken, each on scratch runs of the CI decks (solver note):

| lever | measured on | before | after |
|---|---|---|---|
| the stage 2 fault aimed at corehold, a new 1.82 us bench of the core configuration with VOUT held at 2.75 V (its own row drive_2v75) | the core configuration | five 5.4 us core runs for the fault (2,484 CPU s in the run of 8ea3022) | five corehold runs for the row and five for the fault; the 24 ff_cold copies of its count took 115 to 147 CPU s each with six to nine runs at once |
| atest: 1 fF on every node and a truncation factor of 20 | atest at tt, side by side, twelve or more runs at once | 913 s of wall time (the CI deck) | 729 s; not taken: CI's mismatch sample 4 stopped at 21.4 ns with it (solver note) |
| the model's start-up run under regmc's setting (reltol 3e-4, factor 20, 1 fF) | the five start-up runs | 446 to 902 CPU s, 3,165 s in all, in the run of 8ea3022 (sampled) | 436 to 680 s, 2,627 s in all, with sixteen or more runs at once (scratch runs) |
| reg under a 2 ns step limit, or a looser Newton tolerance | reg at tt, 9.7 us | 856 CPU s | 800 and 824 s (7 and 4 %); not taken, since reg reads the edge current and the points removed are cheap ones |

## The run of a9b007f

On a clean clone with an empty HOME, eight cores, nothing else running (`.ci/run` under
/usr/bin/time): 1 h 2 min 27 s of wall time and 28,065 CPU s (user, 751 % of one core on
average), both configurations SIGNOFF PASS; every row read as in the run of 8ea3022 but
model_startup (2.22 to 5.94 %) and the new drive_2v75. Each run's CPU time is the user time of
its ngspice process, sampled every 5 s from /proc while CI ran:

| bench | runs | mean a run | longest | in all | the same in 8ea3022 |
|---|---|---|---|---|---|
| reg | 5, one a corner | 1,287 s | 1,760 s (ss_cold) | 6,436 s | 6,315 s |
| regmc | 10 samples at tt | 677 s | 754 s | 6,775 s | 6,387 s |
| atest | 15: five corners, ten samples | 488 s | 695 s (ss_cold) | 7,314 s | 7,912 s |
| model | 20 ngspice runs, four a corner | 136 s | 495 s (the ss_cold start-up) | 2,715 s | 4,407 s |
| cmp | 30 samples | 11 s | 15 s | 334 s | 370 s |
| off | 1, ff_hot | 63 s | | 63 s | 74 s |
| atestdc | 5, one a corner | 3 s | 5 s | 16 s | 25 s |
| fault atest_divider_slip | atestdc at five corners | 4 s | 6 s | 20 s | 21 s |
| core (nicop_core.toml) | 5, one a corner | 564 s | 594 s (ss_cold) | 2,822 s | 2,598 s |
| corehold (nicop_core.toml, new) | 5, one a corner | 135 s | 146 s (ss_cold) | 675 s | |
| fault stage2_cap_quarter | corehold at five corners | 86 s | 92 s (ff_cold) | 429 s | 2,484 s (core at five corners) |
| all ngspice runs | | | | 27,598 s | 30,594 s |

signoff's own times: nicop.toml spec 3,718 s and faults 15 s of wall time; nicop_core.toml spec 1,034 s and
faults 221 s (1,229 s in 8ea3022). On two cores the run would take at least 28,065 / 2 = 14,000 s,
about 3.9 hours, against CI's 120 minutes.

The stage 2 fault's move took about 2,000 CPU s off and the model bench about 1,700 s (its
start-up runs under regmc's setting, and its hold runs, which ran no differently, cost less in
this run). The other benches moved by up to 9 % with unchanged decks, this machine's spread
between runs. reg's ss_cold run took 1,760 CPU s and ended 38 minutes into signoff's run;
atest, submitted after reg and regmc in the locked rows' order, and the model bench after it,
filled the remaining 24 minutes.

## The run of b94d245

The CI run of commit b94d245 (`.ci/run` on a clean clone with an empty HOME, eight cores, under
/usr/bin/time) took 1 h 30 min of wall time and 35,391 CPU s (user). signoff/nicop_core.toml gave
SIGNOFF PASS; signoff/nicop.toml missed two atest runs to solver stops, every other row met. It did not have the machine to itself: single runs and a solver count started before it
(clkbuf, vref0, modes, pumpstart and reg runs, and 16 copies of the model's hold run) went on
beside it at the lowest priority, and from minute 36 to minute 78 four more single runs of reg,
modes and pumpstart ran beside it at normal priority. Its wall time is therefore longer than the
same runs alone would take; the CPU figures are each process's own. Each run's CPU time is the user time of its ngspice process, sampled every
5 s from /proc:

| bench | runs | mean a run | longest | in all | the same in a9b007f |
|---|---|---|---|---|---|
| reg | 5, one a corner | 1,484 s | 1,953 s (ss_cold) | 7,419 s | 6,436 s |
| regmc | 10 samples at tt | 791 s | 844 s | 7,915 s | 6,775 s |
| atest | 15: five corners, ten samples (two stopped) | 638 s | 765 s (ss_cold) | 9,570 s | 7,314 s |
| model | 15 ngspice runs, three a corner | 233 s | 631 s (the ss_cold start-up) | 3,502 s | 2,715 s |
| cmp | 30 samples and five corners | 23 s | 29 s | 813 s | 334 s |
| off | 1, ff_hot | 94 s | | 94 s | 63 s |
| atestdc | 5, one a corner | 5 s | 7 s | 23 s | 16 s |
| fault atest_divider_slip | atestdc at five corners | 9 s | 11 s | 46 s | 20 s |
| core (nicop_core.toml) | 5, one a corner | 692 s | 732 s (ff_cold) | 3,459 s | 2,822 s |
| corehold (nicop_core.toml) | 5, one a corner | 156 s | 173 s (ff_cold) | 779 s | 675 s |
| fault stage2_cap_quarter | corehold at five corners | 114 s | 125 s (ff_cold) | 568 s | 429 s |
| all ngspice runs | | | | 34,186 s | 27,598 s |

Most runs took 15 to 30 % more CPU time than the same decks in the run of a9b007f, which had the
machine to itself: with more runs than cores the user time of each run rises, as the CPU note
has seen before between shared and unshared runs. The cmp bench's five corner runs for
cmp_bias_start and its samples came to 813 s. On two cores the run's 35,391 CPU s would take
about 4.9 hours against CI's 120 minutes.

What issue 13 added: the row cmp_bias_start runs the comparator bench at the five corners (five
runs of about 25 s); the model bench runs three ngspice runs a corner in place of four (a 3.21 us
stepped hold for two 1.82 us holds, and a charge run that also gives k), about the same CPU
(model note); the second logic fault and the flow's derate read-back and routed-netlist runs take
seconds. The clock-edge change (regulation flag and G1L) moved no bench's cost by more than the
spread between runs.

## Where CI stands

The CI run of b94d245 (above) took 1 h 30 min and 35,391 CPU s with other runs beside it, and
two of its atest runs stopped. The last green CI run, of commit a9b007f, took 1 h 2 min of wall time and 28,065 CPU s (user),
eight cores, both configurations SIGNOFF PASS. The bar that the design review set, 45 minutes on
eight cores (about 18,000 CPU s), is not met, nor the specification's aim of 30 minutes, which
stands in signoff/pending as the project's own row ci:wall_minutes. On two cores the same runs
would take about 3.9 hours against CI's 120 minutes.

What the locked rows ask for sets the floor: five reg runs, ten regmc samples from enable,
fifteen atest runs, the model bench at five corners and the core bench at five, each run of the
whole macro 450 to 1,760 CPU s with eight or more at once; 27,600 CPU s of ngspice need 58
minutes on eight cores even if every run overlapped perfectly. The time of a run is the PSP
model's evaluation at the edges, about 300 time points a clock period while the pump runs
(solver note), which no solver option tried here moves by more than a few per cent without a
stop somewhere in CI's own draw. The levers left:

- atest's fifteen 7.5 us runs (7,314 s) are the largest block: a shorter fit span (six 0.75 us
  intervals read -0.15 % at ff_cold_passive_slow against -0.245 % with 1 us; atest-reading
  note) would take a fifth off, once run at every corner, sample and crossing; a looser setting
  needs one that runs through CI's own sample 4 (1 fF with a truncation factor of 20 stopped
  there at 21.4 ns).
- reg's ss_cold run (1,760 CPU s, 29 minutes; 38 minutes of wall time with the machine shared)
  bounds the wall time from below; reg reads the edge current and keeps its setting.
- The run's order: atest and the model bench, submitted last, fill its last 24 minutes.
- Fewer devices a time point (the macro's PSP count) or a shorter start-up, both design changes.
