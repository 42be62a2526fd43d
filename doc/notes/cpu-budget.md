# CPU budget

Each bench's CPU time for one run, from the file times of the runs of the full signoff run of
commit 1931a78 (clean clone, empty HOME, eight runs at once on eight cores; for part of it up to
six scratch runs shared the machine, so these are upper figures). One ngspice run uses one
thread. The schematic is simulated, with estimated wire loads.

| bench | transient | runs in CI | mean a run | longest run | CPU in all | in CI because of |
|---|---|---|---|---|---|---|
| reg | 20 us | 20: five corners, ten samples, five at 10 uA | 1205 s | 1647 s (ss_cold) | 24103 s | out_*, startup, ipeak, ripple, idd, vnode_max, function* |
| atest | 10 us | 15: five corners, ten samples | 522 s | 951 s | 7836 s | atest, atest_mc |
| core | 8 us | 5 | 554 s | 597 s | 2771 s | vopen |
| cmp | 14.5 us | 30 samples | 12 s | 18 s | 368 s | cmp_offset |
| off | 4 us | 1, ff_hot | 53 s | 53 s | 53 s | idd_off |
| clkbuf | 5 us | not run by CI (no row) | 306 s at tt | | | review R2, R3, R6, R7 |
| pumpstart | 5 us | not run by CI | 388 s at tt | | | review R4 |
| modes | 4 us | not run by CI | 200 s (before the non-overlap delay) | | | review R5 |
| vref0 | 4 us | not run by CI | about 155 s | | | review R10 |

The full run took 76 minutes of wall time for 35100 CPU seconds. reg is 69 % of it. A PSP model
evaluation of the whole macro costs most of a time point: in a 1 us trial of the core at tt,
90 % of the CPU time was spent loading the matrix, and cutting the ready counter's five
flip-flops (170 of about 430 transistors) cut the time a point by 37 %. A clock edge takes about
110 time points, and the clock keeps its edges in the idle stretches of regulation, so the step
limit matters little (0.5, 2 and 5 ns gave 148, 129 and 127 thousand points in a 20 us reg run at
tt, on the first-cut pump before this session's change).

The shorter start-up of the stronger pump (7.0 us at tt, from 9.65 us) and the atest bench's
10 us (from 14 us) brought the whole run down from 94 to 76 minutes; the CI run of commit da55bd4 on a clean clone,
with nothing else on the machine, took 73 minutes (536 CPU minutes). What would halve it: the
ready counter and the RUN latch as compact own cells in place of the kit's 34-transistor
flip-flops, and a reg deck cut to 16 us now that start-up is within 10.4 us at every corner
(both not done yet). The reg and atest benches carry time-outs of 50 and 40 minutes, since one
reg run at ss_cold took 27 minutes here.
