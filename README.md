# NICOP: regulated 2.5 V charge pump for IHP SG13G2

NICOP is a hard macro that makes a regulated 2.5 V supply from the 1.2 V core supply of IHP
SG13G2, for the gates of a 2.4 GHz T/R switch (up to 5 uA and 20 pF). A four-stage Dickson pump
with PMOS charge-transfer switches runs from a 20 MHz clock; each plate driver is fed through its
own charge-control PMOS, which sets the edge's time constant and so the supply's peak current.
A comparator on a 3:1 divider stops the pump clock when VOUT/3 reaches VREF (skip mode) and
raises REG. A test mode runs the pump from a 20 MHz tester clock and brings VOUT/3 out on ATEST.

Status: the whole circuit on transistors, with the pump core and its clock buffers drawn in
Magic (DRC clean, LVS matched) and simulated extracted in every bench of the macro. Switches 1 to 3
of the pump get a turn-off kick from a copy of their plate's pre-driver, so the pump keeps its
switches off at the slow corner; the macro regulates at all five corners and in the mismatch
samples, and its unregulated output (vopen) meets the specification at all five corners. The
real-number model (model/nicop.sv) follows the transistors' start-up at every corner, and the
self-test sequencer (rtl/nicop_seq.sv) passes its bench around the model, its reset test and the
kit's stock flow. The datasheet is doc/datasheet.md. Every limit that is not met stands in
`signoff/pending`, which CI prints.

## Block diagram

```
 CLK ─┐  ┌───────────┐ CK  ┌──────────────────────────┐ F1..F4 ┌──────────────────────────────┐
TCLK ─┼──┤ tmux: TG  ├────►│ clkbuf: ready counter,   ├───────►│ pump: 4 PMOS CTS stages, each │
 TM ──┼─►│ mux, EN   │     │ RUN latch, non-overlap,  │  ENB   │ with start-up diode, cap_cmim,├─┬─► VOUT
 EN ──┘  │ gated     │     │ 4 throttled final drivers├───────►│ output diode, C_res, discharge│ │
         │ TG ───────┼─► ATEST                        │        └──────────────────────────────┘ │
         └────▲──────┘     └───▲──────────────┬───────┘        nicop_core (drawn)                │
              │ TAPT        CMP│              └──────────────────────────────────────────► REG │
        ┌─────┴─────┐    ┌─────┴──────┐  TAP  ┌───────────┐                                     │
        │ div_test  │◄───┤ cmp (hyst, ├◄──────┤ div_reg   │◄────────────────────────────────────┘
        │ 3:1 rhigh │VOUT│ own bias)  ├◄─ VREF└───────────┘
        └───────────┘    └────────────┘
```

| block | file | what it is |
|---|---|---|
| nicop | spice/nicop.spice | top level: instances and estimated wire loads of the undrawn blocks |
| nicop_tmux | spice/nicop_tmux.spice | clock select (CLK or TCLK by TM) gated by EN; TG from the test tap to ATEST |
| nicop_core | spice/nicop_core.spice, layout/nicop_core.tcl | clkbuf and pump, drawn; its pump nodes N1 to N4 are ports |
| nicop_clkbuf | spice/nicop_clkbuf.spice | 16-cycle ready counter, RUN gate, non-overlap phases, rising-edge stagger, four plate drivers each drawing from VDD through its charge-control PMOS, G1L (a copy of F1's pre-driver that grounds switch 1's gate inverter), and K1 to K3 (copies of the pre-drivers of F1 to F3, the switches' turn-off kicks) |
| nicop_dffr | spice/nicop_dffr.spice | static 20-transistor flip-flop with reset, six in the clock buffer |
| nicop_pump | spice/nicop_pump.spice | four 2 pF MIM stages, hv PMOS switches with start-up diodes and gate inverters (switch 1's grounded on G1L), a 5 um kick MIM from K1 to K3 onto the gates of switches 1 to 3, output diode, 40 pF reservoir in eight MIMs, VOUT discharge |
| nicop_wells | spice/nicop_wells.spice | the vertical PNP of each switch well and of the output diode's well, sized from the drawing; it sits beside the core on N1 to N4, since no extraction draws it |
| nicop_div | spice/nicop_div.spice | 3:1 rhigh divider with speed-up MIM (two instances: regulation and test) |
| nicop_cmp | spice/nicop_cmp.spice | continuous-time comparator, folded input stage, hysteresis below VREF, own bias, VREF pull-down |
| nicop_seq | rtl/nicop_seq.sv, flow/ | self-test sequencer, clocked by the macro's selected clock (TCLK when TM = 1), so that a stuck-high comparator in test mode with TCLK slower than CLK fails; through the kit's stock OpenROAD flow by flow/nicop_seq.tcl |
| nicop (model) | model/nicop.sv | timed real-number model of the macro for chip simulations, its pump on Dickson's equation with VDD in it, whose k, Vt, C and current limit the model bench takes from core runs at each corner |

## Results

Figures from the CI run of commit b94d245 (`.ci/run` on a clean clone with an empty HOME, eight
cores). signoff/nicop_core.toml gave SIGNOFF PASS; signoff/nicop.toml did not, because two of its
fifteen atest runs stopped on 'timestep too small' (below), while every other row was met. The pump core with its clock buffers is
extracted (capacitance only) in every transistor figure; the dividers, comparator and test mux
are schematic with estimated wire loads, so signoff's own table calls the macro's rows
schematic. Worst over the five corners unless stated.

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| out_min | at least 2.40 V, from REG's first rise | 2.447 V | 2.439 V | ss_hot | met |
| out_max | at most 2.60 V, from the first 2.40 V crossing | 2.538 V | 2.544 V | ff_cold | met |
| out_min_mc | at least 2.40 V from REG's first rise, 10 samples | | 2.437 V | tt sample 5 | met (regmc, from enable) |
| out_max_mc | at most 2.60 V from the first 2.40 V crossing, 10 samples | | 2.543 V | tt sample 3 | met (regmc, from enable) |
| startup | at most 20 us | 5.85 us | 8.00 us | ss_cold | met |
| ipeak | at most 2.0 mA | 0.835 mA | 1.402 mA | ff_cold | met |
| ripple | at most 120 mV | 80.2 mV | 91.8 mV | ff_hot | met |
| idd | at most 200 uA, tt | 76.6 uA | | | met |
| atest | within 1 % | -0.176 % | -0.176 % | tt | not signed off: the ff_cold run stopped on 'timestep too small' at 2.45 us; the other four met |
| atest_mc | within 1 %, 10 samples | | -0.46 % | tt sample 5 | not signed off: sample 9 stopped on 'timestep too small' at 5.0 us; the other nine met |
| idd_off (stretch) | at most 1 uA, ff_hot | | 1.111 uA | ff_hot | missed: the off bench's 4 us reading (0.875 uA) is not settled, and settled the macro draws 1.111 uA from VDD (transients of the off deck for commit 75ea5b4, core extracted, disabled-current note) |
| out_*_10u (stretch) | 2.40 to 2.60 V, 120 mV at 10 uA | 2.439 V, 2.522 V, 81.7 mV | 2.428 V, 2.527 V, 91.5 mV | ss_hot, ff_cold, ff_hot | met (reg's third window) |
| vnode_max | at most 3.3 V, fast corners | | 3.218 V | ff_cold | met |
| cmp_offset | sigma at most 3 mV, 30 samples | 0.999 mV | | | met |
| cmp_bias_start (the project's) | at most 0.8 us | 0.47 us | 0.59 us | ss_hot | met |
| function_tt | 2.40 to 2.60 V, tt | 2.491 V | | | met |
| function | 2.40 to 2.60 V | 2.491 V | 2.483 V | ss_hot | met |
| atest_dc (the project's) | within 1 % | -0.029 % | -0.042 % | ss_cold | met |
| vopen (nicop_core) | at least 2.75 V | 3.267 V | 2.931 V | ss_hot | met (core bench cut to 5.4 us, so a reading still rising) |
| drive_2v75 (nicop_core, the project's) | surplus at least 0 uA with VOUT held at 2.75 V | 14.54 uA | 5.95 uA | ss_hot | met |
| model_startup | error at most 10 % | 3.55 % | 3.55 % | tt | met (ss_cold 2.18, ss_hot 3.35, ff_cold 2.27, ff_hot 1.23 %; model on Dickson's equation against the extracted core) |
| seq_bench | no failed check | 0 | | | met (model, and driven REG) |
| seq_reset | no unknown output | 0 | | | met (Icarus, RTL) |
| flow_violations | none | 0 | | | met (routed) |
| flow_setup | slack at least 0 | 38.98 ns | | slow | met (routed with extracted parasitics) |
| flow_hold | slack at least 0 | 0.102 ns | | fast | met |
| flow_derate (the project's) | at least 5 % | 5.00 % | | | met (read back from the routed timing) |
| flow_netlist_bench, flow_netlist_reset (the project's) | no failed check, no unknown output | 0, 0 | | | met (routed netlist, the kit's cell models, Icarus) |

The CI verdicts, run of b94d245: signoff/nicop.toml failed its spec check (23 of 25 items; atest
at ff_cold stopped at 2.45 us and atest's sample 9 at 5.0 us, both 'timestep too small', so atest
and atest_mc each miss one value), and signoff/nicop_core.toml SIGNOFF PASS. atest's deck had
taken the VREF ramp of the other decks in that commit; it is back to a constant VREF, and its
fifteen runs all ran through with no stop, every value met (ff_cold +0.027 %, tt -0.202 %, the ten samples -0.64 to +0.26 %, ss_cold, ss_hot and ff_hot -0.037 to +0.033 %) (single runs, not yet a CI run). That run took 1 h 30 min of wall time and
35,391 CPU s (user), with other runs beside it for part of it (CPU note), against 1 h 2 min and
28,065 s in the run of a9b007f, which had the machine to itself: CI is not yet within the
45 minutes on eight cores that the design review set, nor near the specification's aim of
30 minutes, which stands in signoff/pending (CPU note).

Five faults, each a patch applied to a copy, are planted in CI, and all five are caught: a 2 %
ratio slip in the test divider fails atest_dc at every corner, switch wells tied to their input
node fail LVS, the sequencer's window bounds swapped and its lower bound compared with `>` for
`>=` each fail seq_bench, and stage 2's capacitor drawn at a quarter of its area (moving the model's Voc and
Rout) leaves the pump short of 5 uA and the dividers at 2.75 V at the slow corners, so
drive_2v75 misses at the slow corners. `make test` writes each configuration's whole table to
build/signoff/NAME/spec/table.md. The design notes give the schematic figures where they differ,
and the crossings of the ranges (every row met at all four, run again on the clock buffer's
change; one case that no row can set stands in signoff/pending).

## The drawn core

layout/nicop_core.tcl draws nicop_core on the kit's device generators, with the kit's standard
cells read from its GDS: four columns of one pump stage each (reservoir MIMs, stage capacitor with
its plate driver beside it, the switch well with its start-up diode and gate inverter on the
output-side node, and in stages 1 to 3 a 5 um turn-off kick MIM right of the inverter), a Metal5
node channel, and the logic row on top. It is 251.5 x 228.7 um.

![nicop_core](doc/nicop_core.png)

`make layout` writes build/layout/nicop_core.gds (never committed), `make rules` measures LU.b and
the wide-line spaces on it with our own script (layout/rules.py), and signoff/nicop_core.toml
holds DRC, LVS, the capacitance-only extraction and the unregulated-output row on the core alone.

## Use

The main job, the whole macro regulating at the typical corner from enable, 20 pF and 5 uA:

    make sim                          # signoff sim signoff/nicop.toml reg --corner tt
    make bench BENCH=core CORNER=ss_cold

The tests, as CI runs them (`.ci/run` calls this):

    make test                         # own tests, layout, rules, signoff run of both configurations, pending

Other targets: `make layout`, `make rules`, `make layout-png` (the picture above), `make seq` and
`make flow` (the sequencer's bench and its flow), `make crossings BENCH=reg` (the crossings of the
ranges, outside CI; sweeps/crossings.toml), and `make datasheet` (the charge-control comparison and
the datasheet's plots, outside CI). `make sim` also leaves the start-up plot of its run in
build/sim/. Every target that simulates or measures builds the drawn core first, and none of them
installs anything.

## Tools

| tool | used for |
|---|---|
| `signoff` | the machine's sign-off command: every row, DRC, LVS, extraction, the faults and the lock |
| ngspice | every transistor bench |
| magic, netgen, klayout | the drawn core, its extraction and LVS, and the own rules script |
| iverilog, vvp | the model bench, the sequencer's bench and its reset test |
| yosys, openroad | the sequencer through the kit's stock flow |
| tclsh, make, bash | the benches' scripts and the targets |
| gnuplot | the plots of `make sim` and `make datasheet` (Debian's gnuplot-nox; not needed by CI) |

The Makefile and `.ci/run` take the same defaults, which the environment can override:
`PDK_ROOT=/opt/pdk` (with the IHP SG13G2 kit in ihp-sg13g2), `FLOW_HOME=/opt/orfs/flow` (the
stock OpenROAD flow) and `PYTHON_EXE=/opt/eda/bin/python3` (a Python with KLayout's `klayout`
module). `.ci/run` checks for each of these before `make test` and stops when one is missing.

The last line of `signoff` is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list. In the CI run of a9b007f both configurations
ended SIGNOFF PASS; in that of b94d245 signoff/nicop.toml ended SIGNOFF FAIL on two atest solver
stops (above). The rows in the pending list are the project's own, which signoff does not judge:
the specification's aim for CI's time, one crossing of the ranges that no row can set (the
passives against the transistors), the datasheet comparison's residuals, an unfinished
solver count and the settled disabled current, which misses the stretch row idd_off while
signoff's row passes on the off bench's unsettled reading.

## Files

- `spice/`: one block a file, hand-written SPICE subcircuits, sizes explained beside the devices.
- `layout/`: the core's Magic script, the step that adds rhigh's marker layers, and the own rules
  script.
- `benches/`: plain ngspice decks, one a bench; each deck's header says what each figure is and
  its window. `atest_settled.tcl` fits ATEST's settled ratio from the atest deck's output;
  `model/` holds the model bench (core runs, the fit of Voc and Rout, the model in Icarus).
- `sweeps/`: runs outside CI, the crossings and the datasheet's comparison.
- `model/`: the real-number model; `rtl/`: the sequencer; `flow/`: its flow script, config and SDC.
- `signoff/`: the two configurations, the locked limits and `pending`.
- `tests/`: tests of the own measures (cases in tests/cases/) and the planted faults.
- `doc/datasheet.md`: the datasheet, with the charge-control comparison and its plots.
- `doc/design_review.rst`: every review finding with its test or run and result; `doc/notes/`:
  design failures met, with cause and fix, the crossings and the CPU budget.
