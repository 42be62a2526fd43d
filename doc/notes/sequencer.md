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

## The bench

tests/seq/nicop_seq_tb.sv runs six cases at once, each with its own instance of the real-number
model (model/nicop.sv) and a sequencer, from a 20 MHz CLK and a 5 MHz TCLK, with 5 uA of load. Each
case waits for done (or HI + 10 cycles), checks done and pass, and checks them again ten cycles
later. Each also checks a premise on REG's timing, so a change in the model that moves a case out
of its intended region is a failure too, never a silent pass.

| case | how it is made | premise on REG | expected |
|---|---|---|---|
| good | model defaults, VREF 0.833 V | inside the window | pass 1, done 1 |
| dead | VOC = 2.2 V, below 3 x VREF | never rises | pass 0, done 1 |
| early | ROUT a thousand times lower | below LO | pass 0, done 1 |
| late | CLOAD = 400 pF | after HI | pass 0, done 1 |
| stuck | TM = 1, TCLK four times slower, VREF = 0 V | inside the window counted on CLK | pass 0, done 1 |
| again | VREF = 0 V, EN low until VOUT is discharged, then VREF = 0.833 V and EN high | second start inside the window | first start fails, both outputs 0 while EN is low, second start passes |

In the stuck case a second sequencer on CLK alone watches the same macro and must pass. That shows
the case tells the two clocks apart: the 16 TCLK cycles to REG are 64 CLK cycles, inside the window.

The good case takes the model's default parameters, the model bench's figures at tt, as the
typical pump. Against model/nicop.sv the bench reads seq.failures = 0, and REG rises 15.8 cycles
after EN in the early case and 60.8 CLK cycles after EN in the stuck case (`signoff sim
signoff/nicop.toml seq --corner tt`, 1.4 s). With the defaults taken again after the switches'
turn-off kick (Voc 5.612 V, Rout 112.2 kOhm), tests/seq/run.sh read failures = 0 and
unknown_outputs = 0, with the good case's REG 117.3 cycles after EN.

tests/seq/nicop_seq_reset.sv drives every input unknown for six cycles, asserts reset while the
inputs are still unknown, and then makes them defined and runs a passing start, a timeout and an
idle stretch. pass and done are checked for X or Z at every clock edge from the assertion of reset
for 1000 cycles. With the reset of pass taken out, it reports that output unknown.

## Flow

flow/nicop_seq.tcl runs the kit's stock OpenROAD flow (ihp-sg13g2) on the sequencer in
build/flow, with flow/config.mk and flow/nicop_seq.sdc. The clock is the macro's 20 MHz with
0.25 ns of uncertainty and a 5 % derate (0.95 early, 1.05 late). en and REG are asynchronous and
enter through synchronisers, so paths from them are false paths. rst_n and the two outputs have a
fifth of the period each side. The flow repairs at the slow and fast corners (CORNERS = slow fast)
with 0.1 ns of hold and setup margin. After its final report the flow sources the same script,
which writes the worst setup and hold slack at each corner from the routed design with its
extracted parasitics. The script then prints the detailed router's violation count and the worst
slacks over both corners. tests/flow_reports.tcl checks that reading on the cases in
tests/cases/flow.

| figure | result | limit |
|---|---|---|
| route_violations | 0 | at most 0 |
| setup_slack_ns | 38.98 (slow; fast 39.45) | at least 0 |
| hold_slack_ns | 0.102 (fast; slow 0.594) | at least 0 |

These come from `signoff sim signoff/nicop.toml flow --corner tt --samples 0` at commit ac7b8e8, on the routed layout
with extracted parasitics. The worst setup path ends at an output with 10 ns of output delay. Hold
at the fast corner was repaired up to the 0.1 ns margin. The run took 87 s of wall time and about
112 s of CPU (97 s user, 15 s system) on two threads.
