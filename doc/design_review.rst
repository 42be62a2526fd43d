NICOP design review
===================

The plan was reviewed twice before any circuit existed, by reading the specification and the plan
and working concrete cases through them by hand, and once more on the first circuit that
regulated at every corner (commit e03de86), by reading it and running two of its benches. Each
finding below is the case that failed, its severity, the fix that went into the design, the test
or run that covers it and that run's result.

Severity: *high* breaks a binding row or the part in silicon, *medium* costs margin on a row or
makes a check blind, *low* costs time or area.

Figures are from the schematic unless they say *extracted* (the drawn core, capacitance only).
"Full run" is the ``signoff run`` of both configurations named in the README's results; a
"single run" is ``signoff sim`` of one bench at one corner on the commit that the row names.

First review (plan)
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - Node 4 sits at VOUT plus the output diode's Vsg at its peak current, about 3.5 V at
       ff_cold, above the 3.3 V node limit.
     - high
     - Wide minimum-L output diode with its well on VOUT, F4 throttled hardest.
     - reg.vnode_max, locked row vnode_max at ff_cold and ff_hot; printed at every corner
     - Met: 3.216 V at ff_cold, 3.128 V at ff_hot (CI run, extracted).
       3.284 V at the crossing ss_cold_hv (crossings note).
   * - R2
     - A rising-edge stagger longer than the non-overlap gap lets node 2 rise while node 3 is
       still high, so switch 2 conducts backwards.
     - high
     - Only rising plate edges are staggered, and the sensed phase passes the same rhigh-MIM
       delay as the stagger (design note on the non-overlap gap).
     - clkbuf bench, gap_min_ns against stagger_ns
     - Gap over stagger 5.54/3.58 ns at tt, 8.22/5.28 at ss_cold, 7.05/4.20 at ss_hot,
       4.43/3.01 at ff_cold, 4.32/2.61 at ff_hot (single runs of the compact-logic circuit, charge
       control note). The reverse switch charge per cycle is not measured.
   * - R3
     - Node 1 refills from VDD through an unthrottled path, adding 0.5 to 1.9 mA at the phase 2
       edge.
     - high
     - F1's falling edge is throttled by a charge-control NMOS.
     - reg.ipeak_ma, locked row ipeak, over every burst of the 5 uA window
     - Met at four corners, 1.375 mA at ff_hot the highest (CI run, extracted); no value at
       ss_cold, where regulation is lost (C3). The split of the supply current into drivers,
       refill and pre-drivers is not made.
   * - R4
     - At ss_cold the switch inverters have no drive at start-up (body effect on the inverter
       NMOS).
     - high
     - A diode-connected hv PMOS beside each switch carries the start-up current.
     - pumpstart bench from VOUT = 0 with 10 uA; reg.t_start_us at every corner
     - The pump starts at every corner, 9.25 us at ss_hot the slowest (startup row, CI run,
       extracted). At ss_cold the switches lose their drive in steady pumping, which is C3.
   * - R5
     - A re-enable runs the pump blind while the comparator's bias starts, and REG rises before
       the sequencer's lower bound.
     - medium
     - VOUT is discharged while EN is low; a 16-cycle ready counter holds RUN and REG low.
     - modes bench: 200 ns disable in regulation, re-enable; ready count in a cut of the clkbuf
       bench
     - tt, first circuit before the non-overlap delay: no overshoot (highest 2.084 V after the
       re-enable), REG at most 0.4 mV during the ready count. The compact logic counts 16 CK edges
       from EN, with EN rising while CK is low and while it is high (compact logic note). The
       modes bench has not been run again on the compact logic.
   * - R6
     - A gating latch of the wrong polarity lets an asynchronous CMP edge cut a plate pulse to any
       width.
     - high
     - The latch is transparent while the clock that the gate passes is low. In the compact logic
       the RUN flop's slave is that latch, clocked one inverter after the gate's clock.
     - clkbuf bench, pulse_min_ns over a sweep of the CMP edge across one clock period
     - Narrowest pulse 14.24 ns at tt, 16.41 at ff_cold, 9.86 at ss_cold, 10.91 at ss_hot,
       16.10 at ff_hot; at the slow corners that is F4's own steady width, no runt (single runs).
   * - R7
     - The charge-control resistance spreads about 3x from ff_cold to ss_hot, so stage 4 does not
       settle at ss_hot.
     - medium
     - Each stage's charge control sized on its own (C4 resized them all).
     - clkbuf.settle_fK_ns and clkbuf.ipeak_ma at every corner
     - Slowest plate 13.25 ns at ss_hot (F1's throttled fall), 10.12 ns at ss_cold; block peak
       1.516 mA at ff_cold (single runs).
   * - R8
     - Minimum-width rhigh units give a 3-sigma divider ratio error of 1.6 %, so ATEST fails about
       half of the mismatch draws.
     - high
     - Units of 1.2 um by 350 um.
     - atest_mc and out_*_mc, locked rows over ten samples
     - atest_mc -0.49 to +0.43 % over ten samples; out_*_mc 2.445 to 2.540 V over the nine
       samples that finished (CI run). The divider-alone mismatch run is not made.
   * - R9
     - ATEST on 20 pF behind the test tap settles with a time constant of about 9 us at ss_cold.
     - medium
     - The atest bench starts near regulation and fits ATEST's settling (C2).
     - atest.err_pct and atest.settle_tau_us
     - Fitted tau 3.6 us at ff_hot to 8.8 us at ss_cold; the row is met at every corner, -0.19 %
       at tt the largest (CI run, extracted).
   * - R10
     - A PMOS-mirror load leaves the comparator's NMOS pair no Vds at ss_cold; a floating VREF
       lets the pump run open loop.
     - high
     - Folded input stage with PMOS current sources; weak pull-downs on VREF and TM.
     - cmp bench with common mode 0.75, 0.833 and 0.9 V; vref0 bench
     - Pair Vds at ss_cold 0.40/0.32/0.26 V. At ss_hot 0.24/0.16/0.10 V (single run, this
       commit's circuit), below the plan's 0.2 V at the upper two, but above the 4 kT/q (0.13 V) that
       weak-inversion saturation needs at the operating 0.833 V; offset -0.39 mV, hysteresis
       10.9 mV and delay 31 ns there, -0.42 mV of offset at 0.9 V. Recorded, not changed. VREF
       open: VOUT stays below 0.06 V at tt, ss_hot and ff_cold (first circuit), 0.020 V at
       ss_cold and 0.351 V at ff_hot (single runs after the supplies were given a ramp, which
       mended the failed operating point at ss_cold), the pump stopped.
   * - R11
     - CI had no CPU budget, with an estimate of 25 to 50 minutes on 8 cores.
     - low
     - Each bench as long as its figures need; faults on short benches; CPU time recorded.
     - CPU budget note
     - See C6.

Second review (plan, before the first circuit)
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - S1
     - The output diode's source-well junction is forward-biased on every transfer. In silicon its
       vertical PNP sends part of that charge to the substrate, but the models credit it to the
       well, so start-up and output rows could pass on a pump that delivers less.
     - high
     - The kit's vertical PNP (pnpMPA) sits on each pump PMOS whose source-well junction can
       forward-bias, in every run. It lives beside the drawn core (nicop_wells, on the core's
       node ports), sized from the drawn p+ sources and wells, since the extraction draws no PNP.
     - every reg and core row; core.fwd_bias_max
     - In every run of the full run.
   * - S2
     - In test mode the macro runs on TCLK. A sequencer clocked by CLK while TCLK is slower counts
       a stuck-high comparator's REG inside its window and passes a dead pump.
     - high
     - The sequencer is clocked by the macro's selected clock (TCLK when TM = 1), with a case of
       a stuck-high comparator and TCLK slower than CLK in its bench.
     - sequencer bench (tests/seq/), stuck case: TM = 1, TCLK at a quarter of CLK, VREF at 0 V
     - Met in the CI run of ea9ce1d (seq.failures = 0): the sequencer on the selected clock
       fails the start, and a second sequencer on CLK alone, watching the same model, passes it
       (REG 60.8 CLK cycles after EN, inside the window), so the case tells the clocks apart.
   * - S3
     - The vopen bench started VOUT above the limit, so a pump that settles at 2.72 V still read
       2.75 V after 15 us.
     - high
     - VOUT and the pump nodes start below the limit (2.7 V), and the figure is the lowest VOUT
       over the last 40 clock periods.
     - core.vout_5u, locked row vopen
     - In place; vopen is still short at the slow corners (C3).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - C1
     - reg read ipeak, ripple and idd over one burst period (7.63 to 8.31 us at tt); over every
       burst to the load step the same run gave 1.051 mA against 0.800 mA.
     - medium
     - The load steps 3 us after the first REG rise, and the window spans every whole burst
       period from that rise to the last one before the step; the deck prints its start, end and
       number of periods (design note on the regulation bench).
     - reg.win_start_us, reg.win_end_us, reg.bursts at every corner and sample
     - tt, single run: 8.16 to 10.52 us over 3 periods, ipeak 1.179 mA, ripple 73.1 mV. In the
       CI run every corner but ss_cold has 3 or 4 periods; ss_cold has none (C3).
   * - C2
     - The atest reading showed only 47 to 62 % of a ratio error, so a test divider 2 % off read
       -0.75 % at ss_cold and passed.
     - high
     - ATEST starts 4 % high and its settled ratio is fitted from the settling itself, whether
       or not VOUT is steady (design note on the ATEST reading); the fit has its own tests.
     - [[fault]] atest_divider_slip (2 % ratio slip in the test divider alone) at every corner;
       tests/atest_settled.tcl
     - ss_cold, single runs: -0.035 % as drawn, -1.999 % with the slip. The fault is caught at
       every corner in the full run of commit 7aff180 (schematic) and in the CI run.
   * - C3
     - The switches run backwards at ss_cold: their gate turn-off rests on node differences at
       the hv PMOS threshold, so VOUT settles at 2.534 V against the 2.75 V of vopen.
     - high
     - A gate turn-off that does not rest on node differences, for example the pre-driver
       coupled through a small capacitor onto each gate-inverter input. It changes the pump, so it
       waits until the whole specification is built and gets one reviewer first; the layout
       script keeps one more device a stage a small change (the stage procedure).
     - core.vout_5u on the extracted core, locked row vopen
     - Fixed by the turn-off kick (design note on the turn-off kick; its review is the last
       table). Before it, vopen read 2.155 V at ss_cold on the extracted core and the regulated
       macro lost regulation there after its first burst. With it, single runs on the extracted
       core gave vopen 3.020 V at ss_cold and 3.005 V at ss_hot, and reg at ss_cold 2.456 V
       lowest with three whole bursts. In the CI run of 08a8e22 every regulated row is met at
       all five corners and in the ten mismatch samples, with no stopped run; vopen is met at
       four corners and its ff_cold run stopped (a 'tool:' row then). In the CI run of 28113ec,
       with 1 fF on every node of the core bench, vopen is met at all five corners.
   * - C4
     - The plate PMOS, not the charge-control PMOS, set each plate's edge, so the technique was
       nominal.
     - medium
     - A wide plate PMOS behind a narrow charge-control PMOS of the same total resistance
       (design note on the charge control).
     - clkbuf.share_fK at every corner; shorted and present at tt and ff_cold (patched scratch
       copies, outside CI)
     - Charge control 0.84 to 0.89 of the on-resistance at every corner (0.46 to 0.54 before).
       Shorting it now raises the block's peak from 1.04 to 4.37 mA at tt and from 1.52 to
       7.50 mA at ff_cold (1.46 and 2.20 mA before). The regulated rows stay met at four corners
       (CI run); ss_cold is C3.
   * - C5
     - Each pnpMPA kept the kit's default collector of 13.3 um2, though its collector is the
       switch's whole n-well, and solver stops were blamed on the tool.
     - medium
     - Every pnpMPA has the drawn well's area and perimeter (171.36 um2 and 52.4 um a switch,
       128.48 um2 and 46.8 um for the output diode) and the drawn p+ source as its emitter.
     - the final CI run's stopped runs
     - One stop in the CI run's 71 runs: reg at tt, sample 2, at 11.18 us, reported at the PNP
       of switch 0's well (four in the first circuit's 76). With the turn-off kick (CI run of
       08a8e22) every reg run finished, and the one stop was the core bench at ff_cold at
       7.36 us, again at the PNP of switch 0's well. Counted over shifted copies of that deck,
       it stopped in eight of twelve with 100 aF on every node and in two of twenty-four with
       1 fF, which the core bench now has (solver note).
   * - C6
     - CI took 73 minutes for 35,100 CPU s with half the specification built.
     - high
     - Compact own flip-flops in place of the kit's (388 to 284 transistors in the macro, 8.5 to
       5.5 ms a time point), each deck as long as its figures need (reg stops 5.5 us after the
       first REG rise, atest 7.5 us), the core bench once a corner in its own configuration.
     - CPU budget note
     - See the CPU budget note for each bench's CPU time and the CI wall time.

Review of the turn-off kick (plan, before it was built)
--------------------------------------------------------

The change of C3 was reviewed once on its plan, by reading the specification and the plan and
running a pump deck written from the plan's text (not the project's netlist; ideal pre-driver
pulses, wells as plain capacitors). Its figures are that deck's, at ss, 1.08 V and -40 C, and
the results column gives the project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - K1
     - A kick sensed from the plate comes at the plate's mid-fall, after switch k has begun to
       run backwards (switch 2 still lost 251 fC a cycle there); a copy of the pre-driver gave
       3.31 V against 3.16 V.
     - high
     - The kick is a copy of the pre-driver (x1, x2, x3).
     - core.vout_5u, locked row vopen
     - vopen on the extracted core in the CI run of 08a8e22: 3.020 V at ss_cold, 3.005 V at
       ss_hot, 3.374 V at tt, 3.666 V at ff_hot (2.155, 2.771, 3.154 and 3.53 V before the kick);
       the ff_cold run stopped on 'timestep too small' at 7.36 us. In the CI run of 28113ec,
       with 1 fF on every node of the core bench (solver note), all five ran through: 3.012 V at
       ss_cold, 2.996 V at ss_hot, 3.366 V at tt, 3.704 V at ff_cold, 3.659 V at ff_hot.
   * - K2
     - The node limit of 3.3 V cannot be judged on the always-clocked core (node 4 at 4.4 V at
       ff_cold there, with or without the kick).
     - medium
     - Judged where the specification sets it, in regulation: reg.vnode_max at every corner.
       The core bench's vnode4_max is printed only.
     - reg.vnode_max, locked row vnode_max
     - 3.212 V at ff_cold, the highest of the five corners, extracted, CI run of 08a8e22
       (3.216 V before the kick).
   * - K3
     - A kicked gate held up while the next node falls rises above its well (0.78 V in the
       deck against 0.51 V without), a junction to the substrate that the MOS model does not
       carry.
     - medium
     - Measured: the core bench prints the largest source-to-well and gate-to-well forward bias.
     - core.fwd_bias_max (printed, no row)
     - 0.53 to 0.63 V over the five corners, extracted, CI run of 08a8e22 (0.795 V at ss_cold on
       the schematic before the kick). Not a row.
   * - K4
     - A larger kick capacitor moves more charge back down the chain: 3.21 V at 5 um, 3.16 V at
       7 um, 2.89 V at 14 um.
     - medium
     - 5 um MIMs.
     - the netlist's size and its reason
     - In place.
   * - K5
     - A shorter non-overlap gap gains nothing (3.156 V against 3.164 V) and lets switch 0 run
       backwards.
     - low
     - Not taken.
     - none
     - Not taken.
   * - K6
     - G1L grounds switch 1's gate inverter while node 1 is still below node 2, a backward
       spike of 190 uA. It is in the design before the kick.
     - low
     - None: on the project's netlist switch 1 does not run backwards at G1L's fall (below).
     - a scratch copy of the CI run's core deck at tt (extracted, 3 us, a 0 V source in switch
       1's source lead), 2026-12-26; tt only
     - Not seen at tt: under 0.1 uA backwards while G1L falls. Switch 1 runs backwards only at its
       turn-off, as F1 falls and node 1 drops below node 2: 49.8 uA peak for about 2 ns, 59 fC a
       cycle against 1,258 fC forward (4.7 %), a loss that vopen already counts. The other
       corners were not run.
   * - K7
     - The kick drivers draw from VDD without a charge-control PMOS (peak at ff 1.10 to 1.21 mA
       in the deck).
     - low
     - Kept: each moves about 50 fC an edge against 2.4 pC for a plate.
     - reg.ipeak_ma, locked row ipeak
     - 1.597 mA at ff_cold, the highest of the five corners, and 0.918 mA at tt, extracted, CI
       run of 08a8e22 (1.375 mA at ff_hot and 1.004 mA at tt before the kick).
   * - K8
     - Start-up from 0 V and the MIMs' bottom plates.
     - low
     - None needed: the deck reached 2.40 V in 8.9 us from 0 V with the kick, never without.
     - reg.t_start_us, locked row startup
     - 8.00 us at ss_cold, the longest of the five corners, extracted, CI run of 08a8e22
       (9.25 us at ss_hot the longest before the kick).

Review of the built macro
-------------------------

Held on commit 086c4ae, whose circuit gave SIGNOFF PASS for both configurations in the CI run of
28113ec, by reading the project and running it on clean clones (the whole ``.ci/run``, ``make
sim``, the comparator bench at five corners, reg cut at 3.5 us under eight solver settings, and
the core bench at two crossings). D1, D2, D9 and F1 to F5 (a review of the plan that answered
them) were taken up first with the minor circuit findings, then D3 to D8 (the model's equation
and comparator delay, the sequencer's window edges, the datasheet's comparison, ``make sim`` on a
fresh clone, the older figures of this table).

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - D1
     - CI took 1 h 38 min and 32,319 CPU s (run of 28113ec) against 120 minutes; on two cores
       about 4.5 hours. Fifteen of reg's twenty runs were the ten mismatch samples and the five
       10 uA runs, each repeating the whole start-up.
     - medium
     - The 10 uA rows read a third window of reg's five corner runs; the mismatch rows read
       regmc, reg's stimulus and first two windows from enable; solver settings bench by bench,
       each looser one counted over 24 shifted copies; the two configurations side by side; the
       core bench cut to 5.4 us; the divider-slip fault on a DC bench (atestdc); after the failed
       landing of eb0f525, the stage 2 fault on a 1.82 us held-output bench (corehold, row
       drive_2v75), the model's start-up run under regmc's setting, reg's time-out at 90
       minutes, and every failed check printed again at the end of CI's output.
     - the CPU note, from the CI run of a9b007f
     - Not met: 1 h 2 min of wall time and 28,065 CPU s on eight cores (CI run of a9b007f, both
       configurations SIGNOFF PASS), against 1 h 12 min and 31,052 s in the run of 8ea3022 and
       1 h 38 min and 32,319 s before; on two cores about 3.9 hours. ci:wall_minutes stays
       pending with these figures (CPU note).
   * - D2
     - The crossings note described the pump before its turn-off kick; its stops and misses
       were listed nowhere.
     - medium
     - Every block's shortest bench run again at the four crossings on the final circuit.
     - the crossings note (single runs, 2026-12-26 and 2026-12-27, extracted core)
     - Every row met at every crossing. F4 of the clock buffer falls before 95 % at
       ss_cold_passive_fast; the passives against the transistors cannot be a row, so it stands
       in signoff/pending. The core bench stopped at ff_cold_passive_slow under a truncation
       factor of 20 and keeps 7, under which it runs through there (vopen 3.526 V).
   * - D9
     - The comparator bench stopped at ff_cold (11.51 us, at the bench's EN buffer); offset and
       delay were not printed there.
     - medium
     - 1 fF on every node of the bench (13 of 24 shifted ff_cold copies stopped without it, none
       with it).
     - cmp at the five corners and four crossings (single runs, 2026-12-26); cmp_offset in CI
     - Runs through everywhere: offset -0.10 to -0.97 mV at the crossings, delay 18.6 to 26.1 ns;
       against the runs without the shunt the offset moved by at most 0.03 mV and the delay grew
       by 1.0 to 1.6 ns. Offset sigma over 30 samples at tt: 0.999 mV (CI run of 8ea3022).
   * - D3
     - The model scheduled its comparator's decision with a transport delay, so EN falling
       within 30 ns of a trip left the comparator at 1 with EN low; on the next enable REG rose
       at the ready count with VOUT at 0 V and the pump never ran (19 of 400 random EN drops).
     - high
     - An inertial comparator delay, gated by EN, so an EN drop cancels a pending trip.
     - seq bench, EN-drop case
     - RESULT-PENDING
   * - D4
     - The model's Voc was a line through two held core runs, above Vin + N Vclk at the fast
       corners, with VDD nowhere in it; the fit floored a rising current instead of refusing
       it, and its test asserted the swapped answer.
     - high
     - RESULT-PENDING
     - model bench at every corner; tests of the fit (tests/model/)
     - RESULT-PENDING
   * - D5
     - Eight mutants of the sequencer's window still passed its bench; no start landed at
       LO - 1, LO, HI or HI + 1, and reset was never released with EN high.
     - medium
     - Directed cases at the window's edges, a short EN pulse, reset released with EN high, and a
       second logic fault (``>`` for ``>=`` at LO).
     - seq bench and its two faults; the flow bench's derate read-back
     - RESULT-PENDING
   * - D6
     - The datasheet's charge-control outputs lay within 9 mV of their starts while still
       rising, the edge energy was a mean current times a window, and the clock-edge spikes that
       set ipeak were not split.
     - medium
     - Outputs settled from starts on both sides with their residual; energy integrated over each
       edge's window by kind of edge; the spikes split by cell.
     - ``make datasheet`` (outside CI)
     - RESULT-PENDING
   * - D7
     - ``make sim`` failed on a fresh clone (no drawn core), ran apt-get, and the README named
       neither the tools' variables nor iverilog, yosys and openroad.
     - medium
     - Every target that simulates or measures builds the drawn core first; the Makefile takes
       .ci/run's defaults for PDK_ROOT, FLOW_HOME and PYTHON_EXE; nothing is installed outside
       CI; the README lists every tool that CI checks for, and gnuplot.
     - a fresh clone of commit 0315529, ``make sim`` with an empty HOME and none of the three
       variables set; ``make rules``, ``make bench BENCH=cmp CORNER=ff_cold`` and ``make
       crossings BENCH=cmp`` on another fresh clone of it
     - ``make sim`` built the core, ran reg at tt (every reg row met, start-up 5.845 us, ipeak
       0.923 mA, extracted core) and left build/sim/startup_tt.png; the other three targets
       ran through. gnuplot had to be installed on the machine first, as the README says.
   * - D8
     - This table carried figures from before the turn-off kick, marked only "CI run".
     - low
     - Every result names the run that made it, from the final CI run where a row reads it, and
       from single runs on the final circuit where no row does.
     - this table
     - RESULT-PENDING
   * - F1
     - Mismatch rows moved to the test-mode bench would drop start-up from enable.
     - high
     - regmc starts every sample from enable, with reg's stimulus (benches/reg_stimulus.inc).
     - regmc.vout_min and vout_max, locked rows out_min_mc and out_max_mc
     - out_min_mc 2.441 V (sample 5) and out_max_mc 2.551 V (sample 9), every sample from
       enable and none stopped (CI run of 8ea3022).
   * - F2
     - The 10 uA window left the binding rows' windows open.
     - medium
     - vout_max from the first 2.40 V crossing and vout_min from the first REG rise, both to the
       step to 10 uA; the 10 uA figures from that step to the end, droop included, ripple over
       whole bursts; every window's bounds printed.
     - reg's printed windows; locked rows out_*_10u and ripple_10u (stretch)
     - reg prints the bounds of every window. out_min_10u 2.428 V (ff_hot), out_max_10u 2.528 V
       (ff_cold), ripple_10u 91.5 mV (ff_hot); out_min 2.437 V and out_max 2.546 V, both at
       ff_hot (CI run of 8ea3022).
   * - F3
     - 13,000 CPU s is out of reach, and would not fit two cores anyway.
     - low
     - The bar is 45 minutes on eight cores; 30 minutes stays the aim, in signoff/pending.
     - ci:wall_minutes in signoff/pending; the CPU note
     - The 45 minutes are not reached (above). The runs that the locked rows ask for cost about
       27,600 CPU s of ngspice with eight or more at once (CI run of a9b007f, CPU note); the
       time is the PSP model's evaluation at the edges, and the looser solver settings that
       would halve a run stopped at switch 0's well PNP or in CI's own draw.
   * - F4
     - Solver acceptance could ease ipeak or leave CI flaky.
     - medium
     - A bench that reads ipeak reads it within 0.5 % of a run with a 50 ps step limit at tt and
       ff_cold; a looser setting needs 24 shifted copies without a stop at its weakest corner.
     - the solver note's counts and its section on the edge current (scratch runs of reg's decks,
       2026-12-26)
     - Not met as written: against the 50 ps runs reg reads +0.66 % at tt and +6.6 % at ff_cold.
       The 50 ps runs do not resolve the peaks either (the truncation error sets 30 to 35 ps steps
       there); against peaks resolved with 2 ps steps reg reads 0.2 % low at tt and 0.4 % low on
       the highest ff_cold edge, whose 1.6455 mA is a real coincidence of a plate edge with the
       comparator's trip. reg keeps its setting, which no looser one beat. Looser
       settings: a truncation factor of 20 in atest ran 24 of 24 shifted copies through at ff_hot, then
       stopped at ff_cold in the CI run of 624bbba and was dropped; taken: the factor in the
       model's hold runs (0 of 24 at ff_cold at each hold voltage), and reltol 3e-4 with 1 fF
       in regmc (0 of 24 at tt, seeds 1 to 24). reltol 1e-3 in regmc passed a count of 24 and
       then stopped in sample 4 of CI's own draw, so a count is a floor, not a proof. Since runs
       repeat exactly on this machine, each setting taken after eb0f525 also ran every deck that
       CI makes with it: the model's start-up run under regmc's setting (0 of 24 at ff_cold, the
       five corners through) and the new corehold bench under a factor of 20 with 1 fF (0 of 24
       at ff_cold) were taken; atest with 1 fF and a factor of 20 ran 24 of 24 at ff_cold, its
       five corners and four crossings through, but stopped in CI's mismatch sample 4 at
       21.4 ns, and was dropped (solver note).
   * - F5
     - The crossings would go stale again.
     - low
     - Repairs first, counts next, crossings last; a crossing row would use ``corners`` with
       ``at``.
     - the crossings note
     - Run on the final decks; no crossing at the supply's ends missed a row, so no ``at`` row was
       needed; the passives case that still fails (clkbuf's F4) is in signoff/pending.
   * - m1
     - The switch-gate inverters' pull-up drains rise above their wells under the kick
       (0.53 to 0.63 V) and have no PNP.
     - low
     - Shown, not added: a scratch ff_hot run with those PNPs in place read at most 0.455 V over
       the well and a mean collector current of -3 to +1 nA; at DC the kit's PNP at ff, 105 C
       carries 4.2 nA at 0.45 V and 47 nA at 0.53 V.
     - core.gate_fwd_max (printed); the turn-off kick note
     - gate_fwd_max 0.43 to 0.55 V over the five corners (core bench, extracted, CI runs of
       624bbba and 8ea3022) and 0.40 to 0.57 V at the four crossings; at ff_hot the peak is
       0.50 V, where the kit's PNP would carry about 20 nA at DC, and only for a few ns a cycle.
   * - m2
     - The comparator's comment gave 1.25 MOhm for its reference resistance.
     - low
     - The comment gives about 0.64 MOhm at tt (rppd unit 63.6 kOhm measured).
     - spice/nicop_cmp.spice
     - In place.
