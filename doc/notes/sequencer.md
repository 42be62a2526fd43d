# Self-test sequencer

The sequencer (rtl/nicop_seq.sv) judges one start of the pump. It counts cycles of the macro's
selected clock from the rise of EN to the first high REG, and raises pass only if that count lies
inside a window. It runs on the selected clock, so in test mode it counts TCLK. A comparator stuck
high then still fails with a slow tester clock, because the macro's ready counter also counts TCLK
and REG arrives after the same 16 cycles of whichever clock is selected.

| port | direction | meaning |
|---|---|---|
| clk | in | the macro's selected clock (TCLK when TM = 1) |
| rst_n | in | asynchronous reset, active low |
| en | in | the macro's EN |
| REG | in | the macro's REG (in capitals because `reg` is a keyword) |
| pass | out | 1 when the count lies in LO..HI |
| done | out | 1 once REG was seen, or once the count passed HI |

| parameter | default | meaning |
|---|---|---|
| LO | 20 | fewest cycles from EN to REG that pass (1 us at 20 MHz) |
| HI | 400 | most cycles that pass (20 us at 20 MHz, the start-up limit) |

## Operation

en and REG each pass through two flip-flops. Both see the same delay, so the count is the time from
EN to REG in cycles, to within the one cycle of sampling. While the synchronised en is high and done
is low, the counter steps once a cycle. The first cycle with the synchronised REG high sets done and
sets pass if LO <= count <= HI. If the count reaches HI + 1 first, done is set with pass low. The
counter stops there, so it saturates and never wraps. A low en clears the count, pass and done, so
each start is judged on its own. Synthesis gives 15 flip-flops and 77 cells (1366 um2).

LO sits four cycles above the ready count of 16. The macro holds REG low for those 16 cycles, so a
comparator stuck high gives a count of 16 or 17 and fails, while a good pump needs well over a
hundred cycles.

### The count, edge by edge

We count clock edges from the rise of EN, the first rising edge after it being edge 1. If REG rises
exactly N periods after EN, at the same phase of the clock, edge N + 1 is the first to sample it
high and the count judged is exactly N. done rises at edge N + 3, because the count trails EN by the
two synchroniser edges, REG trails by the same two, and the judgement takes one edge more. Without
REG, the count reaches HI + 1 at edge HI + 3 and done rises at edge HI + 4 with pass low. A REG at
HI + 1 is judged at that same edge, by the REG branch, also with pass low.

### EN pulses, reset and restarts

A low pulse on EN shorter than one period is seen only if a rising edge of clk samples it. Then it
is a whole restart: done and pass fall at the second rising edge after the pulse's end, and the next
start is counted from that end. A pulse between two edges is not seen, and the verdict of the start
before it stands, even though the macro's ready count restarts and REG falls and rises again. A drop
must therefore last at least one period of the selected clock to be judged, and a synchroniser flip-
flop that goes metastable on a pulse that short may take either branch.

A reset released with EN already high starts a count at the release, as if EN had risen there.
This serves a macro whose EN is tied high and whose sequencer leaves reset with the supply. A REG
that is already high at the release gives a count of 0, so done rises at edge 3 with pass low. The
count is a start-up time only if the macro's EN rose at the release too, so a sequencer released
from reset later than EN must see EN low before the start it judges.

## The bench

tests/seq/nicop_seq_tb.sv runs its cases at once, from a 20 MHz CLK and a 5 MHz TCLK. Seven cases
have their own instance of the real-number model (model/nicop.sv) with 5 uA of load and a
sequencer. Each waits for done (or HI + 10 cycles), checks done and pass, and checks them again ten
cycles later. Each also checks a premise on REG's timing, so a change in the model that moves a
case out of its intended region is a failure too, never a silent pass.

| case | how it is made | premise on REG | expected |
|---|---|---|---|
| good | model defaults, VREF 0.833 V | inside the window | pass 1, done 1 |
| dead | VT = 3.456 V, so Voc is 2.2 V at 1.2 V, below 3 x VREF | never rises | pass 0, done 1 |
| early | CSTAGE and IMAX a thousand times higher (Rout 82 Ohm) | below LO | pass 0, done 1 |
| late | CLOAD = 400 pF | after HI | pass 0, done 1 |
| stuck | TM = 1, TCLK four times slower, VREF = 0 V | inside the window counted on CLK | pass 0, done 1 |
| again | VREF = 0 V, EN low until VOUT is discharged, then VREF = 0.833 V and EN high | second start inside the window | first start fails, both outputs 0 while EN is low, second start passes |
| drop | model defaults, EN low from 10 ns after a trip in regulation (inside the comparator's 30 ns delay) until VOUT is below 50 mV | REG still low at the drop, second start inside the window, VOUT within 50 mV of 3 x VREF as REG rises | both starts pass, both outputs 0 while EN is low |

In the stuck case a second sequencer on CLK alone watches the same macro and must pass. That shows
the case tells the two clocks apart: the 16 TCLK cycles to REG are 64 CLK cycles, inside the window.

The drop case is the one of the review of the built macro (D3). Against the model before its
comparator delay was made inertial and gated by EN (model/nicop.sv of 4cf3306), the bench reads
failures = 4: the second start's REG rose 15.2 cycles after EN with VOUT at 0.041 V, so the
comparator's decision had been carried across EN low, and the pump never ran (Icarus, run here).

Nine more sequencers get REG driven straight from the bench, with no model. Each samples done and
pass just after every clock edge, and checks the edge at which done fell and rose, pass as done
rose, that pass is never high while done is low, and both outputs at the end.

| case | stimulus | done falls | done rises | pass |
|---|---|---|---|---|
| LO - 1 | REG 19 periods after EN | never | edge 22 | 0 |
| LO | REG 20 periods after EN | never | edge 23 | 1 |
| HI | REG 400 periods after EN | never | edge 403 | 1 |
| HI + 1 | REG 401 periods after EN | never | edge 404 | 0 |
| never | no REG | never | edge 404 | 0 |
| missed 1, 2 | REG at 100 periods; after the verdict, EN low for 0.4 periods between two rising edges, REG low with it and high 16 periods later | never | edge 103, then never | 1, held |
| seen 1, 2 | REG at 19 periods; after the verdict, EN low for 0.4 periods across a rising edge, REG low with it and high 60 periods after EN's return | edge 2 after the return | edge 22, then edge 63 after the return | 0, then 1 |
| released | EN high from the beginning, reset released, REG 20 periods later | never | edge 23 after the release | 1 |
| held | EN and REG high from the beginning, reset released | never | edge 3 after the release | 0 |

Against model/nicop.sv with the lead's inertial comparator (4cf3306 plus the uncommitted changes of
this work), `SIGNOFF_DIR=... bash tests/seq/run.sh` read failures = 0 and unknown_outputs = 0, and
`signoff sim signoff/nicop.toml seq --corner tt --samples 0` met seq_bench and seq_reset (1.9 s of
wall time, 2.0 s of CPU). REG rose 121.3 cycles after EN in the good case and after the drop case's
second EN, 15.8 cycles in the early case and 60.8 CLK cycles in the stuck case.

### Mutants

Each mutant below was applied to a copy of rtl/nicop_seq.sv and run against the bench above, in
Icarus (4cf3306 plus the uncommitted changes of this work). Before the directed cases, the first
seven all read failures = 0 (review of the built macro, D5). Now every one fails.

| mutant | failures | failing cases |
|---|---|---|
| `>=` to `>` at LO | 4 | LO, released (pass) |
| `<=` to `<` at HI | 2 | HI (pass) |
| timeout at HI (`count >= HI`) | 2 | HI + 1, never (done at edge 403) |
| HI check dropped | 2 | HI + 1 (pass) |
| LO + 5 (LO = 25) | 4 | LO, released (pass) |
| HI - 50 (HI = 350) | 5 | HI (done, pass), HI + 1, never (done) |
| window 60 to 120 | 17 | good, drop, again (REG at 121 cycles), LO, released, HI (done, pass), HI + 1, never (done) |
| timeout at HI + 1 (`count > HI + 1`) | 1 | never (done at edge 405) |
| REG through one synchroniser flop | 14 | LO - 1, LO, HI, HI + 1, missed, seen, released (done one edge early) |
| en through one synchroniser flop | 9 | LO - 1, HI, HI + 1, never, seen |
| no clear on EN low | 23 | again, drop, early, seen, HI, HI + 1, LO - 1, never |

The timeout at HI is not seen by a REG at HI, because the REG branch comes first and still passes.
Only done's edge in the never and HI + 1 cases tells it from the real timeout, which is why the
directed cases check that edge. The configuration's second logic fault keeps one of these mutants,
`>=` to `>` at LO (tests/faults/seq_window_low_strict.patch). It applies with `patch -p1 --dry-run`
and gives failures = 4 on a copy.

### Reset test

tests/seq/nicop_seq_reset.sv drives every input unknown for six cycles, asserts reset while the
inputs are still unknown, and then makes them defined and runs a passing start, a timeout, a reset
asserted and released while EN and REG are high, and an idle stretch. pass and done are checked
for X or Z at every clock edge from the assertion of reset for 1000 cycles. With the reset of pass
taken out, it reports that output unknown. It also runs on the routed netlist (below).

## EN drops

tests/seq/nicop_en_drop.sv drops EN at a trip in regulation, 15 us after the first start, for
5 ns to 3 us, at 0 and 5 uA, with a sequencer on each macro, around the model with its defaults
(tt). The trip's decision is not yet out when EN falls. A trip lands on a falling clock edge, so a
drop that starts there is seen by the sequencer only from 25 ns on. A second set centres each
shorter drop on the next rising edge, 5 to 22.5 ns after the trip, so that the sequencer sees it.
The dip is VOUT at the drop (2.506 V at 0 uA, 2.513 V at 5 uA) less the lowest VOUT until the
restart is judged. The first start from 0 V counted 106 cycles at 0 uA and 122 at 5 uA.

| EN low | 0 uA: dip | 0 uA: count | 5 uA: dip | 5 uA: count |
|---|---|---|---|---|
| 5 ns, across an edge | 0.075 V | 19 (fails) | 0.137 V | 23 |
| 10 ns, across an edge | 0.103 V | 20 | 0.165 V | 25 |
| 20 ns, across an edge | 0.156 V | 23 | 0.219 V | 28 |
| 30 ns | 0.209 V | 25 | 0.272 V | 31 |
| 50 ns | 0.313 V | 31 | 0.380 V | 38 |
| 100 ns | 0.548 V | 41 | 0.619 V | 50 |
| 200 ns | 0.945 V | 56 | 1.024 V | 66 |
| 500 ns | 1.716 V | 81 | 1.807 V | 96 |
| 1 us | 2.252 V | 98 | 2.352 V | 116 |
| 1.5 us | 2.424 V | 103 | 2.513 V | 122 |
| 2 us | 2.480 V | 105 | 2.513 V | 122 |
| 3 us | 2.503 V | 106 | 2.513 V | 122 |

*Model view, Icarus, tests/seq/nicop_en_drop.sv on 4cf3306 plus the uncommitted changes of this
work (13 s of wall time and of CPU).*

With EN low the discharge switch and the dividers (7.2 kOhm on 61 pF, 0.44 us) take about 5 mV a
nanosecond off VOUT near 2.5 V. The 16 cycles of the ready count, with the pump held, take about
70 mV more at 0 uA and 130 mV at 5 uA. So a drop that the sequencer sees pulls VOUT below the trip
point, and the restart passes from 10 ns of EN low on, with the count at the window's edge (20) at
0 uA. The restart is judged as a start from 0 V only once VOUT has discharged, within one cycle of
the first start's count after 1.5 us at 5 uA and 2 us at 0 uA. A shorter drop gives a shorter
count, so a pump that is too slow from 0 V could pass a restart. Note that the model drains VOUT
in steps of 5 ns (TSTEP), so drops of 5 and 10 ns are only roughly resolved. A drop that the
sequencer misses (5 to 20 ns at the trip's own phase) still restarts the macro, whose REG comes
back after the ready count, while done and pass hold the verdict of the first start.

One scratch deck of the whole macro (core extracted, the other blocks schematic, 0 uA, 20 pF,
started near regulation by .ic as the test-mode bench is) dropped EN for 30 ns at 2.5 us, at a
fixed time rather than at a trip, and was not kept as a bench. At tt VOUT was 2.509 V at the drop,
fell to 2.343 V (0.167 V) and REG came back 1.28 us (25.6 periods) after EN's return, against a
count of 25 in the model. At ss_cold the drop fell 25 mV below a burst's top of 2.501 V, VOUT fell
to 2.367 V (0.134 V below the top) and REG came back 1.44 us (28.8 periods) after EN's return
(703 s and 826 s of CPU, 4cf3306 plus the uncommitted changes of this work). So at tt the model
dips 42 mV deeper than the transistors after 30 ns, and its restart count of 25 matches their
25.6 periods.

## Flow

flow/nicop_seq.tcl runs the kit's stock OpenROAD flow (ihp-sg13g2) on the sequencer in
build/flow (in $SIGNOFF_DIR/flow under signoff), with flow/config.mk and flow/nicop_seq.sdc. The
clock is the macro's 20 MHz with 0.25 ns of uncertainty and a 5 % derate (0.95 early, 1.05 late).
en and REG are asynchronous and enter through synchronisers, so paths from them are false paths.
rst_n and the two outputs have a fifth of the period each side. The flow repairs at the slow and
fast corners (CORNERS = slow fast) with 0.1 ns of hold and setup margin.

After its final report the flow sources the same script, which writes the worst setup and hold
slack at each corner from the routed design with its extracted parasitics, and the derate that the
timing used. The derate is read from the timing, not from the constraints: at each corner the
arrival at the worst register-to-register setup endpoint and at the worst hold endpoint, over the
same arrivals with both derates set to 1, give the late and early factors. Every delay on such a
path is derated, so the ratio is exactly the factor applied. The script then puts the derates
back. derate_pct is the smaller of the late and early margins over both corners, so a missing
derate reads 0.

Once the flow has finished, the script runs the sequencer bench and the reset test on the routed
netlist (6_final.v) with the kit's cell models (sg13g2_udp.v and sg13g2_stdcell.v) in Icarus, with
zero delays. Icarus prints a 'sorry' for each of the 68 edge-sensitive ifnone paths of the models
and drops them, which costs nothing as every path of the models holds a zero delay. The script
then prints the detailed router's violation count, the worst slacks over both corners, the derate
and the two netlist figures. tests/flow_reports.tcl checks that reading on the cases in
tests/cases/flow (among them a missing, a one-sided and a wrong derate, and missing or garbled
netlist logs).

| figure | result | limit |
|---|---|---|
| route_violations | 0 | at most 0 |
| setup_slack_ns | 38.98 (slow; fast 39.45) | at least 0 |
| hold_slack_ns | 0.102 (fast; slow 0.594) | at least 0 |
| derate_pct | 5.00 (1.0500 late and 0.9500 early at both corners) | at least 5 |
| netlist_failures | 0 | at most 0 |
| netlist_unknown_outputs | 0 | at most 0 |

These come from `signoff sim signoff/nicop.toml flow --corner tt --samples 0` on 4cf3306 plus the
uncommitted changes of this work, on the routed layout with extracted parasitics. The worst setup
path ends at an output with 10 ns of output delay. Hold at the fast corner was repaired up to the
0.1 ns margin. The run took 182 s of wall time and 239 s of CPU (218 s user, 21 s system). With
the two set_timing_derate lines deleted from a copy of flow/nicop_seq.sdc, the same command read
derate_pct = 0.00, with both slacks still positive (setup 39.03 ns, hold 0.123 ns).
