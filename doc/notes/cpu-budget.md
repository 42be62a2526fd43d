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
| a looser solver (reltol 3e-4) | short trials, earlier session | | not taken: the core and atest benches stopped on 'timestep too small' |

## Each bench in a whole run

Full `signoff run signoff/nicop.toml` of commit 7aff180 (schematic core, wire estimates of the
core already removed, compact logic and the new charge control), in a worktree with nothing beside
it, eight runs at once on eight cores; one or two scratch runs shared the machine for part of it,
so the times are upper figures. Times are from the run files (deck written to log closed).

| bench | simulated | runs | mean a run | longest | CPU in all | rows |
|---|---|---|---|---|---|---|
| reg | until 5.5 us after the first REG rise, 22 us at most | 20: five corners, ten samples, five at 10 uA | 527 s (tt 438 s; 1205 s before) | 967 s (ss_cold at 10 uA, which never regulated within 22 us) | 10,531 s | out_*, startup, ipeak, ripple, idd, vnode_max, function* |
| atest | 7.5 us | 15: five corners, ten samples | 284 s (522 s before) | 388 s (ss_cold) | 4,260 s | atest, atest_mc |
| atest, fault atest_divider_slip | 7.5 us | 5, one a corner | about 300 s | | about 1,500 s | the fault |
| cmp | 14.5 us | 30 samples | 13 s | 20 s | 388 s | cmp_offset |
| off | 4 us | 1, ff_hot | 43 s | | 43 s | idd_off |

That run took 44 minutes of wall time and 14,358 CPU s (ngspice's user time as the shell's
`time` reports it), against 76 minutes and 35,100 CPU s for the first circuit. The first run of
signoff/nicop_core.toml (extracted core, core bench at five corners, DRC, LVS, extraction and the
layout fault) took 2,000 CPU s with two cores.

## Where CI stands

The final CI run's wall time is in the README. Two cores would take about 16,400 CPU s / 2, over
two hours, which is still above the 120 minutes that CI allows on such a machine. What is left to
take: the ten mismatch samples of reg (about 4,700 CPU s) carry the whole start-up only because
out_min_mc and out_max_mc share the figure with the start-up rows, and the five 10 uA runs (about
3,000 CPU s) serve stretch rows; both are fixed by the locked rows, so the next lever is the cost
of a time point, not the count of runs.
