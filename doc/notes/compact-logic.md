# The kit's flip-flops cost most of every run

**Seen.** The ready counter (four sg13g2_dfrbp_1 as a ripple counter and a fifth as the ready
flop), the RUN retiming flop (sg13g2_dfrbp_1) and the clock gate (sg13g2_lgcp_1) held 224 of the
323 transistors of nicop_clkbuf, and 224 of the 388 MOS devices of the whole macro (every
sg13_lv and sg13_hv MOS of the nicop hierarchy, kit cells flattened). A transient's cost is the
PSP evaluation of every device at every time point, so they set most of the CPU time of every
bench that holds the core.

**Cause.** The kit's flip-flop is 34 transistors: two clock inverters, a reset on both latches,
and buffered Q and Q_N outputs. The clock gate is 20. Here every flop drives a few gates at
20 MHz or slower, so the buffers and the cell's own clock inverters buy nothing.

**Fix.** One own static cell, nicop_dffr (20 transistors, every device 0.5/0.13 um), used six
times. It is a transmission-gate master-slave flop without a clock buffer: C and CN come from
outside, one inverter apart. The master resets through a NAND with RB and the slave through a NOR
with R, so both halves agree on Q = 0 whichever phase the clock stops in, and a reset that ends
while C is high does not load a stale master into Q.

| use | D | C, CN | R, RB | Q, QN |
|---|---|---|---|---|
| counter bit 0 | b0_n | ck_i, ck_n | cnt_r, cnt_rb | b0, b0_n |
| counter bit k (1 to 3) | bk_n | b(k-1)_n, b(k-1) | cnt_r, cnt_rb | bk, bk_n |
| ready | VDD | b3_n, b3 | en_n, en_int | ready, ready_n |
| RUN retiming | run_d | ck_d, ck_i | en_n, en_int | run, run_n |

The function is the one we had. The counter is reset while EN is low or once ready is high
(cnt_rb = NOR(en_n, ready)), and ready rises on the sixteenth rising CK edge after EN. The
retiming flop samples NOR(CMP, ready_n) on the falling CK edge. We dropped the clock gate's latch
because the flop's slave is that latch: it is open only while CK is low, and RUN cannot change
while CK is high. The flop is clocked from ck_d, one inverter after ck_i, so its slave opens only
after g = NOR(ck_n, run_n) has gone low, and a change of RUN never cuts a pulse. Stopped, phase 1
is low and phase 2 high, as before. The tie cell and the two nor2b cells went too. In their place
are kit nor2_1 and inv_1 cells, and a kit inv_1 pair replaces the EN buffer.

**Figures.** nicop_clkbuf has 219 transistors (323 before), and the macro has 284 (388 before).

| run (schematic, tt) | before | new logic | final |
|---|---|---|---|
| core bench cut to 1 us, scratch copy, signoff's solver options: CPU | 30.5 s | 17.7 s | 17.1 s |
| the same: accepted time points (all points) | 3586 (4858) | 3060 (4063) | 3098 (4121) |
| the same: CPU an accepted point | 8.5 ms | 5.8 ms | 5.5 ms |
| clkbuf bench, 5.02 us: CPU | 183 s | 115 s | 122 s |

"New logic" is the compact logic with the old plate drivers, and "final" adds the charge-control
sizing of the other note. The reg bench took 625 s at tt and 616 s at ff_cold on the final
circuit (5 uA only, two runs at once).

The 1 us cut ends 0.2 us after the ready counter lets the pump run, so most of it is the count.
At ss_cold the mended clkbuf bench (below) took 195 s on the old circuit (scratch run) and 122 s
on the final one.

**Function checks.**

| check | before | after |
|---|---|---|
| ready, scratch 2.4 us cut of the clkbuf bench at tt: CK rising edges from EN to ready, EN rising with CK low | 16 | 16 |
| the same, EN falling and rising again with CK high | 16 | 16 |
| the same: ready rises at | 861.5 ns | 861.3 ns |
| clkbuf bench at tt, drivers not yet changed: gap_min_ns, stagger_ns | 5.467, 3.504 | 5.469, 3.504 |
| the same: pulse_min_ns | 14.421 | 14.444 |

The clkbuf bench runs with the final circuit at every corner are in the charge-control note.

**The clkbuf bench at the slow corners.** At ss_cold its operating point failed with the old
logic as with the new, from full supplies ('timestep too small', trouble reported at the clock
input). Both supplies now rise from 0 in 5 ns. The window of the steady
clocking figures then split F2 and F4 across its start at ss_cold: F2's first rise fell just
before 1.1 us and F4's just after, so the eighth rises of the two were a period apart and the
phase 2 rise after the eighth period fell outside the window. F3 and F4 are now searched from
20 ns before their partner's edge, and the other phase's rise with no end of window. With the old
circuit and the mended bench at ss_cold (scratch run): gap_min_ns 8.282, stagger_ns 5.095,
pulse_min_ns 9.971.

The narrowest pulse at ss_cold (9.9 ns on F4) is F4's steady width there: F4 rises about 5 ns
after F2 and falls with it.
