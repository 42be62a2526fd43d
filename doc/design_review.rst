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
"The CI run of b94d245" is the ``.ci/run`` on a clean clone that the README's results come from,
in which signoff/nicop_core.toml gave SIGNOFF PASS and signoff/nicop.toml missed two atest runs
to solver stops (C5), every other row met; a "single run" is ``signoff sim`` of one bench at one
corner on the commit that the row names. Every result below comes from one of the two; where a
row's history matters, the older figure is given as such.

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
     - Met: 3.218 V at ff_cold, 3.124 V at ff_hot (CI run of b94d245, extracted).
       3.279 V at the crossing ss_cold_hv (crossings note).
   * - R2
     - A rising-edge stagger longer than the non-overlap gap lets node 2 rise while node 3 is
       still high, so switch 2 conducts backwards.
     - high
     - Only rising plate edges are staggered, and the sensed phase passes the same rhigh-MIM
       delay as the stagger (design note on the non-overlap gap).
     - clkbuf bench, gap_min_ns against stagger_ns
     - Gap over stagger 5.58/3.54 ns at tt, 8.27/5.22 at ss_cold, 7.09/4.15 at ss_hot,
       4.45/2.98 at ff_cold, 4.35/2.59 at ff_hot (clkbuf bench, single runs for commit b94d245,
       schematic clock buffer). The reverse switch charge per cycle is not measured.
   * - R3
     - Node 1 refills from VDD through an unthrottled path, adding 0.5 to 1.9 mA at the phase 2
       edge.
     - high
     - F1's falling edge is throttled by a charge-control NMOS.
     - reg.ipeak_ma, locked row ipeak, over every burst of the 5 uA window
     - Met at every corner, 1.402 mA at ff_cold the highest and 0.835 mA at tt (CI run of
       b94d245, extracted). The supply current is split by block in the clock-edge spikes note
       (D6); F1's throttled fall keeps node 1's refill out of the peak.
   * - R4
     - At ss_cold the switch inverters have no drive at start-up (body effect on the inverter
       NMOS).
     - high
     - A diode-connected hv PMOS beside each switch carries the start-up current.
     - pumpstart bench from VOUT = 0 with 10 uA; reg.t_start_us at every corner
     - The pump starts at every corner, 8.00 us at ss_cold the slowest (startup row, CI
       run of b94d245, extracted). The pumpstart bench at ss_cold from VOUT = 0 V with 10 uA (single run for
       commit b94d245, extracted) gives every switch its drive within 0.056 us of the ready point,
       and VOUT reaches 1.39 V in its 5 us; its largest source-to-well forward bias is 0.93 V, on
       the first edge, where each well's PNP carries it (S1).
   * - R5
     - A re-enable runs the pump blind while the comparator's bias starts, and REG rises before
       the sequencer's lower bound.
     - medium
     - VOUT is discharged while EN is low; a 16-cycle ready counter holds RUN and REG low.
     - modes bench: 200 ns disable in regulation, re-enable; ready count in a cut of the clkbuf
       bench
     - modes bench at tt (single run for commit b94d245, extracted core): VOUT 2.387 V as EN
       falls and 1.625 V after the 200 ns disable, highest 2.340 V after the re-enable, so no
       overshoot; REG at most 0.204 V during the ready count, below VDD/2. At ss_cold the bench's operating point failed and
       the transient fallback started VOUT at -0.48 V, so that run says nothing; the bench starts
       VOUT by ``.ic`` without a solved operating point, and is not in CI. The
       compact logic counts 16 CK edges from EN, with EN rising while CK is low and while it is
       high (compact logic note), and the sequencer bench's EN-drop case restarts the model (D3).
   * - R6
     - A gating latch of the wrong polarity lets an asynchronous CMP edge cut a plate pulse to any
       width.
     - high
     - The latch is transparent while the clock that the gate passes is low. In the compact logic
       the RUN flop's slave is that latch, clocked one inverter after the gate's clock.
     - clkbuf bench, pulse_min_ns over a sweep of the CMP edge across one clock period
     - Narrowest pulse 14.24 ns at tt, 16.41 at ff_cold, 9.86 at ss_cold, 10.93 at ss_hot,
       16.10 at ff_hot; at the slow corners that is F4's own steady width, no runt (clkbuf bench,
       single runs for commit b94d245).
   * - R7
     - The charge-control resistance spreads about 3x from ff_cold to ss_hot, so stage 4 does not
       settle at ss_hot.
     - medium
     - Each stage's charge control sized on its own (C4 resized them all).
     - clkbuf.settle_fK_ns and clkbuf.ipeak_ma at every corner
     - Slowest plate 13.25 ns at ss_hot (F1's throttled fall), 10.12 ns at ss_cold; block peak
       1.69 mA at ff_cold with the turn-off kicks' drivers (clkbuf bench, single runs for commit
       b94d245).
   * - R8
     - Minimum-width rhigh units give a 3-sigma divider ratio error of 1.6 %, so ATEST fails about
       half of the mismatch draws.
     - high
     - Units of 1.2 um by 350 um.
     - atest_mc and out_*_mc, locked rows over ten samples
     - atest_mc -0.46 to +0.26 % over the nine samples that gave a value (sample 9 stopped, C5); out_*_mc 2.437 to 2.543 V over ten samples from
       enable (regmc), none stopped (CI run of b94d245, extracted). The divider-alone mismatch
       run is not made.
   * - R9
     - ATEST on 20 pF behind the test tap settles with a time constant of about 9 us at ss_cold.
     - medium
     - The atest bench starts near regulation and fits ATEST's settling (C2).
     - atest.err_pct and atest.settle_tau_us
     - Fitted tau 3.7 us at ff_hot to 8.5 us at ss_cold; the row is met at the four corners
       that gave a value, -0.176 % at tt the largest, and the ff_cold run stopped (C5) (CI run of b94d245, extracted).
   * - R10
     - A PMOS-mirror load leaves the comparator's NMOS pair no Vds at ss_cold; a floating VREF
       lets the pump run open loop.
     - high
     - Folded input stage with PMOS current sources; weak pull-downs on VREF and TM.
     - cmp bench with common mode 0.75, 0.833 and 0.9 V; vref0 bench
     - Pair Vds at a common mode of 0.75/0.833/0.9 V: 0.44/0.36/0.30 V at ss_cold and
       0.28/0.20/0.14 V at ss_hot, below the plan's 0.2 V at the upper end there, but above the
       4 kT/q (0.13 V) that weak-inversion saturation needs; offset -0.29 mV, hysteresis 11.0 mV
       and delay 35 ns at ss_hot (cmp bench at the five corners in the CI run of b94d245). Recorded,
       not changed. VREF
       open: the pump stays stopped, VOUT at most 0.038 V at tt, 0.021 V at ss_cold, 0.054 V at
       ss_hot, 0.041 V at ff_cold and 0.469 V at ff_hot, VREF falling to 0.03 to 0.07 V (vref0
       bench, single runs for commit b94d245, extracted core).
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
     - In every run of the CI run of b94d245.
   * - S2
     - In test mode the macro runs on TCLK. A sequencer clocked by CLK while TCLK is slower counts
       a stuck-high comparator's REG inside its window and passes a dead pump.
     - high
     - The sequencer is clocked by the macro's selected clock (TCLK when TM = 1), with a case of
       a stuck-high comparator and TCLK slower than CLK in its bench.
     - sequencer bench (tests/seq/), stuck case: TM = 1, TCLK at a quarter of CLK, VREF at 0 V
     - Met in the CI run of b94d245 (seq.failures = 0): the sequencer on the selected clock
       fails the stuck start, and a second sequencer on CLK alone, watching the same model, passes
       it (REG 60.8 CLK cycles after EN, inside the window), so the case tells the clocks apart.
   * - S3
     - The vopen bench started VOUT above the limit, so a pump that settles at 2.72 V still read
       2.75 V after 15 us.
     - high
     - VOUT and the pump nodes start below the limit (2.7 V), and the figure is the lowest VOUT
       over the last 40 clock periods.
     - core.vout_5u, locked row vopen
     - In place; vopen is met at every corner, 2.931 V at ss_hot the lowest, from a deck cut to
       5.4 us that still rises 53 mV/us there (CI run of b94d245, extracted).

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
     - tt: 6.42 to 8.76 us over 3 whole burst periods, ipeak 0.835 mA, ripple 80.2 mV; every
       corner has 3 or 4 periods in its 5 uA window (three at ss_cold) (CI run of b94d245,
       extracted).
   * - C2
     - The atest reading showed only 47 to 62 % of a ratio error, so a test divider 2 % off read
       -0.75 % at ss_cold and passed.
     - high
     - ATEST starts 4 % high and its settled ratio is fitted from the settling itself, whether
       or not VOUT is steady (design note on the ATEST reading); the fit has its own tests.
     - [[fault]] atest_divider_slip (2 % ratio slip in the test divider alone) at every corner;
       tests/atest_settled.tcl
     - atestdc -0.018 to -0.042 % as drawn over the five corners; with the slip -2.03 % at
       tt and -2.04 % at ss_cold, so the fault is caught at every corner (CI run of b94d245).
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
       lowest with three whole bursts. In the CI run of b94d245 every regulated row is met at
       all five corners and in the ten mismatch samples, and vopen at all five (2.931 V at
       ss_hot the lowest), with no stopped run.
   * - C4
     - The plate PMOS, not the charge-control PMOS, set each plate's edge, so the technique was
       nominal.
     - medium
     - A wide plate PMOS behind a narrow charge-control PMOS of the same total resistance
       (design note on the charge control).
     - clkbuf.share_fK at every corner; shorted and present at tt and ff_cold (patched scratch
       copies, outside CI)
     - Charge control 0.84 to 0.89 of the on-resistance at every corner (clkbuf bench, single
       runs for commit b94d245; 0.46 to 0.54 before the fix). Shorting it raises the core's peak
       supply current from 0.84 to 2.25 mA at tt with VOUT held at 3.83 V (``make datasheet``,
       extracted, runs for commit b94d245). The regulated rows are met at all five corners in the
       CI run of b94d245.
   * - C5
     - Each pnpMPA kept the kit's default collector of 13.3 um2, though its collector is the
       switch's whole n-well, and solver stops were blamed on the tool.
     - medium
     - Every pnpMPA has the drawn well's area and perimeter (171.36 um2 and 52.4 um a switch,
       128.48 um2 and 46.8 um for the output diode) and the drawn p+ source as its emitter.
     - the final CI run's stopped runs
     - Two stops in the CI run of b94d245, both in atest: ff_cold at 2.45 us ('trouble
       with node vref') and tt sample 9 at 5.0 us (switch 0's well PNP). That commit's atest deck
       had taken the VREF ramp of the reg deck (solver note); it is back to a constant VREF, and its
       fifteen runs all ran through with no stop, every value met (ff_cold +0.027 %, tt -0.202 %, the ten samples -0.64 to +0.26 %, ss_cold, ss_hot and ff_hot -0.037 to +0.033 %) (single runs, not yet a CI run). Before the kick, one stop in 71 runs (reg at tt, sample 2, at the PNP of switch
       0's well); with it, in the CI run of 08a8e22, the core bench at ff_cold at 7.36 us, again
       at that PNP. Counted over shifted copies of that deck, it stopped in eight of twelve with
       100 aF on every node and in two of twenty-four with 1 fF, which the core bench now has
       (solver note).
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
     - vopen on the extracted core in the CI run of b94d245, from the core bench cut to 5.4 us:
       2.953 V at ss_cold, 2.931 V at ss_hot, 3.267 V at tt, 3.573 V at ff_cold, 3.525 V at
       ff_hot (2.155, 2.771, 3.154 and 3.53 V at ss_cold, ss_hot, tt and ff_hot before the kick,
       on the longer deck of that time).
   * - K2
     - The node limit of 3.3 V cannot be judged on the always-clocked core (node 4 at 4.4 V at
       ff_cold there, with or without the kick).
     - medium
     - Judged where the specification sets it, in regulation: reg.vnode_max at every corner.
       The core bench's vnode4_max is printed only.
     - reg.vnode_max, locked row vnode_max
     - 3.218 V at ff_cold, the highest of the five corners, extracted, CI run of b94d245
       (3.216 V before the kick).
   * - K3
     - A kicked gate held up while the next node falls rises above its well (0.78 V in the
       deck against 0.51 V without), a junction to the substrate that the MOS model does not
       carry.
     - medium
     - Measured: the core bench prints the largest source-to-well and gate-to-well forward bias.
     - core.fwd_bias_max (printed, no row)
     - 0.54 to 0.64 V over the five corners, extracted, CI run of b94d245 (0.795 V at ss_cold on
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
     - a scratch copy of the core deck at tt for commit dccf9db (extracted, 3 us, a 0 V source in
       switch 1's source lead); tt only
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
     - 1.402 mA at ff_cold, the highest of the five corners, and 0.835 mA at tt, extracted, CI
       run of b94d245, after D6 moved the regulation flag off the comparator's edge (1.597 mA at
       ff_cold with the kick before that, and 1.375 mA at ff_hot before the kick). The kicks K1
       and K3 draw 0.58 mA of the ff_cold peak (clock-edge spikes note).
   * - K8
     - Start-up from 0 V and the MIMs' bottom plates.
     - low
     - None needed: the deck reached 2.40 V in 8.9 us from 0 V with the kick, never without.
     - reg.t_start_us, locked row startup
     - 8.00 us at ss_cold, the longest of the five corners, extracted, CI run of
       b94d245 (9.25 us at ss_hot the longest before the kick).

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
     - the CPU note, from the CI runs of a9b007f and b94d245
     - Not met: 1 h 2 min of wall time and 28,065 CPU s on eight cores (CI run of a9b007f, the
       machine to itself), and 1 h 30 min and 35,391 CPU s in the CI run of b94d245 with other runs
       beside it, the latter with two atest runs stopped (C5); 1 h 38 min and 32,319 s before
       the work. On two cores about 4.9 hours. ci:wall_minutes stays pending (CPU note).
   * - D2
     - The crossings note described the pump before its turn-off kick; its stops and misses
       were listed nowhere.
     - medium
     - Every block's shortest bench run again at the four crossings on the final circuit.
     - the crossings note (single runs for commits 7f83a2e and 624bbba, and again for b94d245
       on every bench that holds the clock buffer, extracted core)
     - Every row met at every crossing. F4 of the clock buffer falls before 95 % at
       ss_cold_passive_fast; the passives against the transistors cannot be a row, so it stands
       in signoff/pending. The core bench stopped at ff_cold_passive_slow under a truncation
       factor of 20 and keeps 7, under which it runs through there (vopen 3.517 V for b94d245).
   * - D9
     - The comparator bench stopped at ff_cold (11.51 us, at the bench's EN buffer); offset and
       delay were not printed there.
     - medium
     - 1 fF on every node of the bench (13 of 24 shifted ff_cold copies stopped without it, none
       with it).
     - cmp at the five corners in CI (row cmp_bias_start, added here) and at the four crossings
       (single runs for commits 0315529 and b94d245); cmp_offset in CI
     - Runs through everywhere: at the five corners in the CI run of b94d245, t_bias 0.35 us (ff_cold) to
       0.59 us (ss_hot), offset -0.08 to -1.35 mV and delay 17 to 35 ns. At the crossings the offset is -0.10 to -0.97 mV
       and the delay 18.6 to 26.1 ns; against the runs without the shunt the offset moved by at
       most 0.03 mV and the delay grew by 1.0 to 1.6 ns.
   * - D3
     - The model scheduled its comparator's decision with a transport delay, so EN falling
       within 30 ns of a trip left the comparator at 1 with EN low; on the next enable REG rose
       at the ready count with VOUT at 0 V and the pump never ran (19 of 400 random EN drops).
     - high
     - An inertial comparator delay, gated by EN, so an EN drop cancels a pending trip.
     - seq bench, EN-drop case
     - The case drops EN 10 ns after a trip until VOUT is below 50 mV and re-enables; both starts
       pass and REG rises with VOUT near 3 x VREF (seq_bench met in the CI run of b94d245). The
       same case against the model of 4cf3306 gave four failures, REG 15.2 cycles after EN with
       VOUT at 0.041 V (single run, model view).
   * - D4
     - The model's Voc was a line through two held core runs, above Vin + N Vclk at the fast
       corners, with VDD nowhere in it; the fit floored a rising current instead of refusing
       it, and its test asserted the swapped answer.
     - high
     - The model follows Vout = VDD (1 + N k) - Vt - N I/(f C) with a current limit IMAX; k
       from the charge of the pump nodes against a lone stage capacitor, Voc and Rout from the
       core held at 2.4 and 2.75 V (the ends of the regulation window), IMAX from 1.2 V, all at
       the corner. The fit refuses a current that does not fall and a Voc above VDD (1 + N).
     - model bench at every corner; tests of the fit (tests/model/)
     - model_startup is met at every corner, -1.2 to -3.6 % (tt the largest), with k 0.918
       to 0.938, Vt 0.84 to 1.03 V and Voc 4.04 to 5.41 V, below VDD (1 + N) at every corner
       (CI run of b94d245). The fit's tests (54 cases) fail the swapped pair, a halved current at
       either hold, a garbled or cut hold log, k outside (0, 1] and Voc above VDD (1 + N). The
       model's unregulated output at 5 uA is 3.81 V at tt against 3.54 V interpolated from the
       core held at 3.5 and 3.85 V (scratch runs for b94d245), so the model serves start-up and
       regulation (model note).
   * - D5
     - Eight mutants of the sequencer's window still passed its bench; no start landed at
       LO - 1, LO, HI or HI + 1, and reset was never released with EN high.
     - medium
     - Directed cases at the window's edges, a short EN pulse, reset released with EN high, and a
       second logic fault (``>`` for ``>=`` at LO).
     - seq bench and its two faults; the flow bench's derate read-back
     - Each of the review's seven mutants, and four more (the timeout at HI + 1, REG or EN through
       one synchroniser flop, no clear on EN low), fails the bench with 1 to 23 failed checks
       (single runs on copies, sequencer note). The fault seq_window_low_strict gives 4 failed
       checks. In the CI run of b94d245 seq_bench and seq_reset are met and both logic faults
       caught; the flow reads back a 5.00 % derate and its routed netlist passes the bench and
       the reset test (flow_derate, flow_netlist_bench, flow_netlist_reset).
   * - D6
     - The datasheet's charge-control outputs lay within 9 mV of their starts while still
       rising, the edge energy was a mean current times a window, and the clock-edge spikes that
       set ipeak were not split.
     - medium
     - Outputs settled from starts on both sides with their residual; energy integrated over each
       edge's window by kind of edge; the spikes split by cell.
     - ``make datasheet`` (outside CI); reg's ipeak in CI
     - The comparison now holds VOUT at 3.78, 3.83 and 3.88 V from starts 0.1 V below and
       above; its settled outputs carry residuals of 12 to 58 mV (two open), so a 10 mV
       difference is still not resolved, and that stands in signoff/pending
       (datasheet:charge_control_settled). Edge energy is integrated over each edge's window
       (rising plate edges 2.3 to 2.7 pJ, falling 0.7 to 0.8 pJ, clock only 0.16 to 0.19 pJ,
       extracted, tt). The spikes are split by block: at each CK fall five cells on a1 rise
       at once (x1, x3, K1, K3 and G1L), and the regulation flag, an and2_2 on the comparator's
       slow edge, added 0.57 mA of crowbar current at ff_cold. The flag is now a nor2_1 of
       run_d and ready_n and G1L an inv_1: reg's ipeak fell from 1.642 to 1.403 mA at ff_cold
       and from 0.923 to 0.839 mA at tt (single runs of the changed copy, extracted; datasheet's
       runs for commit b94d245; clock-edge spikes note), and 1.402 mA at ff_cold and 0.835 mA at tt in the CI run of b94d245. The crossings of the
       clock buffer, core, corehold and reg were run again on it (crossings note).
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
     - Every result names its run: the CI run of b94d245 where a row reads it, single runs for
       commit b94d245 where no row does (clkbuf, vref0, modes, pumpstart, the crossings), and an
       older figure only where a row's history is given as such.
   * - D10
     - README and datasheet overstated idd_off, a floating VREF, TCLK, ATEST's settling and where
       output rows start.
     - medium
     - Statements narrowed, settled idd_off in signoff/pending.
     - single runs for 75ea5b4
     - idd_off 1.111 uA settled, missed. An open VREF needs 0.5 pF.
   * - F1
     - Mismatch rows moved to the test-mode bench would drop start-up from enable.
     - high
     - regmc starts every sample from enable, with reg's stimulus (benches/reg_stimulus.inc).
     - regmc.vout_min and vout_max, locked rows out_min_mc and out_max_mc
     - out_min_mc 2.437 V (sample 5) and out_max_mc 2.543 V (sample 3), every sample from enable and none stopped
       (CI run of b94d245).
   * - F2
     - The 10 uA window left the binding rows' windows open.
     - medium
     - vout_max from the first 2.40 V crossing and vout_min from the first REG rise, both to the
       step to 10 uA; the 10 uA figures from that step to the end, droop included, ripple over
       whole bursts; every window's bounds printed.
     - reg's printed windows; locked rows out_*_10u and ripple_10u (stretch)
     - reg prints the bounds of every window. out_min_10u 2.428 V (ss_hot), out_max_10u 2.527 V
       (ff_cold), ripple_10u 91.5 mV (ff_hot); out_min 2.440 V (ss_hot) and out_max 2.544 V (ff_cold)
       (CI run of b94d245).
   * - F3
     - 13,000 CPU s is out of reach, and would not fit two cores anyway.
     - low
     - The bar is 45 minutes on eight cores; 30 minutes stays the aim, in signoff/pending.
     - ci:wall_minutes in signoff/pending; the CPU note
     - The 45 minutes are not reached (above). The runs that the locked rows ask for cost about
       34,200 CPU s of ngspice with eight or more at once (CI run of b94d245, CPU note); the
       time is the PSP model's evaluation at the edges, and the looser solver settings that
       would halve a run stopped at switch 0's well PNP or in CI's own draw.
   * - F4
     - Solver acceptance could ease ipeak or leave CI flaky.
     - medium
     - A bench that reads ipeak reads it within 0.5 % of a run with a 50 ps step limit at tt and
       ff_cold; a looser setting needs 24 shifted copies without a stop at its weakest corner.
     - the solver note's counts and its section on the edge current (scratch runs of reg's decks
       for commit 624bbba)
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
     - Run on the final decks, and run again for commit b94d245 on clkbuf, core, corehold and reg
       after D6 changed the clock buffer; no crossing at the supply's ends missed a row, so no
       ``at`` row was needed; the passives case that still fails (clkbuf's F4) is in
       signoff/pending.
   * - m1
     - The switch-gate inverters' pull-up drains rise above their wells under the kick
       (0.53 to 0.63 V) and have no PNP.
     - low
     - Shown, not added: a scratch ff_hot run with those PNPs in place read at most 0.455 V over
       the well and a mean collector current of -3 to +1 nA; at DC the kit's PNP at ff, 105 C
       carries 4.2 nA at 0.45 V and 47 nA at 0.53 V.
     - core.gate_fwd_max (printed); the turn-off kick note
     - gate_fwd_max 0.44 to 0.54 V over the five corners (core bench, extracted, CI run of
       b94d245) and 0.42 to 0.58 V at the four crossings (runs for b94d245); at ff_hot the peak
       is 0.51 V, where the kit's PNP would carry about 20 nA at DC, and only for a few ns a
       cycle.
   * - m2
     - The comparator's comment gave 1.25 MOhm for its reference resistance.
     - low
     - The comment gives about 0.64 MOhm at tt (rppd unit 63.6 kOhm measured).
     - spice/nicop_cmp.spice
     - In place.
