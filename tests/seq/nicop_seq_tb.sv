// Self-checking sequencer bench, around the real-number model and on a driven REG; prints failures = N
`timescale 1ns/1ps
module nicop_seq_tb;

  localparam int  LO = 20;
  localparam int  HI = 400;
  localparam real CLK_NS = 50.0;    // 20 MHz
  localparam real TCLK_NS = 200.0;  // tester clock, four times slower
  localparam real VREF = 0.833;
  localparam real ILOAD = 5.0e-6;

  logic clk = 0, tclk = 0, rst_n = 0;
  always #(CLK_NS / 2) clk = ~clk;
  always #(TCLK_NS / 2) tclk = ~tclk;

  int failures = 0;

  task automatic check(input string name, input string what, input logic got, input logic want);
    if (got !== want) begin
      failures++;
      $display("FAIL  %-9s %s = %b, expected %b (%0.0f ns)", name, what, got, want, $realtime);
    end else
      $display("pass  %-9s %s = %b", name, what, got);
  endtask

  // A premise that fails means the case no longer tests what it claims, so it counts too.
  task automatic premise(input string name, input bit holds, input string what);
    if (!holds) begin
      failures++;
      $display("FAIL  %-9s premise: %s", name, what);
    end else
      $display("pass  %-9s premise: %s", name, what);
  endtask

  // CLK cycles from a start to REG's first rise, negative if REG never rose
  function automatic real cycles(input realtime start, input realtime rise);
    return rise < 0 ? -1.0 : (rise - start) / CLK_NS;
  endfunction

  // cases
  logic en_good = 0, en_dead = 0, en_early = 0, en_late = 0, en_stuck = 0, en_again = 0, en_drop = 0;
  real  vref_again = 0.0, vref_stuck = 0.0, vref = VREF, iload = ILOAD;
  logic tm_off = 0, tm_on = 1;
  logic reg_good, reg_dead, reg_early, reg_late, reg_stuck, reg_again, reg_drop;
  logic [6:0] pass, done;
  localparam int GOOD = 0, DEAD = 1, EARLY = 2, LATE = 3, STUCK = 4, AGAIN = 5, DROP = 6;

  real  vdd = 1.2;
  real  vout_good, vout_dead, vout_early, vout_late, vout_stuck, vout_again, vout_drop;
  real  atest_good, atest_dead, atest_early, atest_late, atest_stuck, atest_again, atest_drop;

  nicop good (
    .VDD(vdd), .EN(en_good), .CLK(clk), .TCLK(tclk), .TM(tm_off), .VREF(vref), .ILOAD(iload),
    .VOUT(vout_good), .ATEST(atest_good), .REG(reg_good));
  nicop_seq seq_good (.clk, .rst_n, .en(en_good), .REG(reg_good), .pass(pass[GOOD]), .done(done[GOOD]));

  // open-circuit voltage below the trip point 3 * VREF
  nicop #(.VT(3.456)) dead (
    .VDD(vdd), .EN(en_dead), .CLK(clk), .TCLK(tclk), .TM(tm_off), .VREF(vref), .ILOAD(iload),
    .VOUT(vout_dead), .ATEST(atest_dead), .REG(reg_dead));
  nicop_seq seq_dead (.clk, .rst_n, .en(en_dead), .REG(reg_dead), .pass(pass[DEAD]), .done(done[DEAD]));

  // a thousand times stronger, so it trips within a cycle or two of the macro being ready
  nicop #(.CSTAGE(2.462e-9), .IMAX(39.19e-3)) early (
    .VDD(vdd), .EN(en_early), .CLK(clk), .TCLK(tclk), .TM(tm_off), .VREF(vref), .ILOAD(iload),
    .VOUT(vout_early), .ATEST(atest_early), .REG(reg_early));
  nicop_seq seq_early (.clk, .rst_n, .en(en_early), .REG(reg_early), .pass(pass[EARLY]), .done(done[EARLY]));

  // a load twenty times the specification's 20 pF, so it trips well after HI
  nicop #(.CLOAD(400.0e-12)) late (
    .VDD(vdd), .EN(en_late), .CLK(clk), .TCLK(tclk), .TM(tm_off), .VREF(vref), .ILOAD(iload),
    .VOUT(vout_late), .ATEST(atest_late), .REG(reg_late));
  nicop_seq seq_late (.clk, .rst_n, .en(en_late), .REG(reg_late), .pass(pass[LATE]), .done(done[LATE]));

  // Stuck-high comparator (VREF at 0 V) in test mode. The macro has no pin for its selected clock,
  // so the same mux is built here for the sequencer.
  logic selected;
  assign selected = tm_on ? tclk : clk;
  nicop stuck (
    .VDD(vdd), .EN(en_stuck), .CLK(clk), .TCLK(tclk), .TM(tm_on), .VREF(vref_stuck), .ILOAD(iload),
    .VOUT(vout_stuck), .ATEST(atest_stuck), .REG(reg_stuck));
  nicop_seq seq_stuck (.clk(selected), .rst_n, .en(en_stuck), .REG(reg_stuck), .pass(pass[STUCK]), .done(done[STUCK]));

  // The same stuck macro judged on CLK instead of the selected clock must pass, else the case
  // would not tell the two clocks apart.
  logic pass_control, done_control;
  nicop_seq control (
    .clk, .rst_n, .en(en_stuck), .REG(reg_stuck), .pass(pass_control), .done(done_control));

  nicop again (
    .VDD(vdd), .EN(en_again), .CLK(clk), .TCLK(tclk), .TM(tm_off), .VREF(vref_again), .ILOAD(iload),
    .VOUT(vout_again), .ATEST(atest_again), .REG(reg_again));
  nicop_seq seq_again (.clk, .rst_n, .en(en_again), .REG(reg_again), .pass(pass[AGAIN]), .done(done[AGAIN]));

  nicop drop (
    .VDD(vdd), .EN(en_drop), .CLK(clk), .TCLK(tclk), .TM(tm_off), .VREF(vref), .ILOAD(iload),
    .VOUT(vout_drop), .ATEST(atest_drop), .REG(reg_drop));
  nicop_seq seq_drop (.clk, .rst_n, .en(en_drop), .REG(reg_drop), .pass(pass[DROP]), .done(done[DROP]));

  // REG driven straight into a sequencer. Edges are counted from EN's rise, the first rising edge
  // after it being edge 1. REG rising N periods after EN, both a quarter period before a rising
  // edge, is first sampled at edge N + 1, so the sequencer judges a count of exactly N. done rises
  // at edge N + 3: the count trails EN by the two synchroniser edges, REG by the same two, and the
  // judgement takes one edge more.
  localparam int STEPS = 9;
  localparam int BELOW = 0, AT_LO = 1, AT_HI = 2, ABOVE = 3, NEVER = 4, MISSED = 5, SEEN = 6,
                 RELEASED = 7, HELD = 8;
  localparam int STEP_LAST = SEEN;  // the cases that start with the model's

  logic [STEPS-1:0] en_step = '0, reg_step = '0, pass_step, done_step;
  logic rst_late_n = 0;
  wire  [STEPS-1:0] rst_step = {rst_late_n, rst_late_n, {(STEPS - 2){rst_n}}};

  for (genvar i = 0; i < STEPS; i++) begin : step
    nicop_seq seq (
      .clk, .rst_n(rst_step[i]), .en(en_step[i]), .REG(reg_step[i]),
      .pass(pass_step[i]), .done(done_step[i]));
  end

  function automatic string at_edge(input int n);
    if (n == 0) return "never";
    return $sformatf("at edge %0d", n);
  endfunction

  task automatic check_edge(input string name, input string what, input int got, input int want);
    if (got != want) begin
      failures++;
      $display("FAIL  %-9s %s %s, expected %s (%0.0f ns)", name, what, at_edge(got), at_edge(want),
               $realtime);
    end else
      $display("pass  %-9s %s %s", name, what, at_edge(got));
  endtask

  // Samples done and pass just after each of the next `span` clock edges. done must first fall at
  // edge want_fell and first rise at edge want_rise (0: never), pass must never be high while done
  // is low, and both must end at 1 and want_pass.
  task automatic stepped(input string name, input int index, input int want_fell, input int want_rise,
                         input logic want_pass, input int span);
    int fell = 0, rose = 0, lone = 0;
    logic was, pass_at_rise = 1'bx;
    was = done_step[index];
    for (int n = 1; n <= span; n++) begin
      @(posedge clk);
      #1;
      if (was === 1'b1 && done_step[index] !== 1'b1 && fell == 0) fell = n;
      if (was !== 1'b1 && done_step[index] === 1'b1 && rose == 0) begin
        rose = n;
        pass_at_rise = pass_step[index];
      end
      if (pass_step[index] !== 1'b0 && done_step[index] !== 1'b1) lone++;
      was = done_step[index];
    end
    check_edge(name, "done fell", fell, want_fell);
    check_edge(name, "done rose", rose, want_rise);
    if (want_rise > 0) check(name, "pass as done rose", pass_at_rise, want_pass);
    check(name, "pass without done", lone > 0, 1'b0);
    check(name, "done at the end", done_step[index], 1'b1);
    check(name, "pass at the end", pass_step[index], want_pass);
  endtask

  // REG's first rise after each start
  realtime rise_good = -1, rise_dead = -1, rise_early = -1, rise_late = -1, rise_stuck = -1, rise_again = -1;
  realtime rise_drop = -1;
  real     vout_at_rise_drop;
  always @(posedge reg_good)  if (rise_good < 0)  rise_good = $realtime;
  always @(posedge reg_dead)  if (rise_dead < 0)  rise_dead = $realtime;
  always @(posedge reg_early) if (rise_early < 0) rise_early = $realtime;
  always @(posedge reg_late)  if (rise_late < 0)  rise_late = $realtime;
  always @(posedge reg_stuck) if (rise_stuck < 0) rise_stuck = $realtime;
  always @(posedge reg_again) if (rise_again < 0) rise_again = $realtime;
  always @(posedge reg_drop) if (rise_drop < 0) begin
    rise_drop = $realtime;
    vout_at_rise_drop = vout_drop;
  end

  // Starts fall a quarter period after a CLK edge, away from both clocks' edges.
  realtime start, start_drop;
  initial begin
    #(5 * CLK_NS + CLK_NS / 4) rst_n = 1;
    #(4 * CLK_NS);
    start = $realtime;
    {en_good, en_dead, en_early, en_late, en_stuck, en_again, en_drop} = '1;
    en_step[STEP_LAST:0] = '1;
  end

  // Cases 0 to 4 raise REG once, N periods after EN, or never. Those that reset late have EN high
  // from the beginning, and REG also from the beginning in the held case.
  initial begin
    wait (en_step[BELOW]);
    fork
      #((LO - 1) * CLK_NS) reg_step[BELOW] = 1;
      #(LO * CLK_NS) reg_step[AT_LO] = 1;
      #(HI * CLK_NS) reg_step[AT_HI] = 1;
      #((HI + 1) * CLK_NS) reg_step[ABOVE] = 1;
    join
  end

  initial begin
    en_step[RELEASED] = 1;
    en_step[HELD] = 1;
    reg_step[HELD] = 1;
  end

  // Each case waits for done, or for HI plus ten cycles of its own clock, then checks pass and done
  // and again ten cycles later.
  task automatic judged(input string name, input logic want_pass, input real clock_ns, input int index);
    for (int n = 0; n < HI + 10 && done[index] !== 1'b1; n++)
      #(clock_ns);
    check(name, "done", done[index], 1'b1);
    check(name, "pass", pass[index], want_pass);
    #(10 * clock_ns);
    check(name, "done held", done[index], 1'b1);
    check(name, "pass held", pass[index], want_pass);
  endtask

  initial begin
    fork
      begin : case_good
        wait (en_good);
        judged("good", 1'b1, CLK_NS, GOOD);
        premise("good", cycles(start, rise_good) >= LO + 2 && cycles(start, rise_good) <= HI - 2,
                $sformatf("REG rose %0.1f cycles after EN, inside the window", cycles(start, rise_good)));
      end

      begin : case_dead
        wait (en_dead);
        judged("dead", 1'b0, CLK_NS, DEAD);
        premise("dead", rise_dead < 0, "REG never rose");
      end

      begin : case_early
        wait (en_early);
        judged("early", 1'b0, CLK_NS, EARLY);
        premise("early", rise_early >= 0 && cycles(start, rise_early) < LO - 2,
                $sformatf("REG rose %0.1f cycles after EN, below the window", cycles(start, rise_early)));
      end

      begin : case_late
        wait (en_late);
        judged("late", 1'b0, CLK_NS, LATE);
        for (int n = 0; n < 4 * HI && rise_late < 0; n++)
          #(CLK_NS);
        premise("late", rise_late >= 0 && cycles(start, rise_late) > HI + 2,
                $sformatf("REG rose %0.1f cycles after EN, above the window", cycles(start, rise_late)));
      end

      begin : case_stuck
        wait (en_stuck);
        judged("stuck", 1'b0, TCLK_NS, STUCK);
        premise("stuck", rise_stuck >= 0 && cycles(start, rise_stuck) >= LO + 2,
                $sformatf("REG rose %0.1f CLK cycles after EN, inside the window on CLK", cycles(start, rise_stuck)));
        check("stuck", "pass on CLK", pass_control, 1'b1);
      end

      begin : case_again
        realtime restart;
        wait (en_again);
        judged("again 1", 1'b0, CLK_NS, AGAIN);

        // cleared while EN is low
        #(CLK_NS / 2) en_again = 0;
        #(5 * CLK_NS);
        check("again off", "done", done[AGAIN], 1'b0);
        check("again off", "pass", pass[AGAIN], 1'b0);

        // second start once VOUT has discharged, with the right reference
        for (int n = 0; n < 1000 && vout_again >= 0.05; n++)
          #(CLK_NS);
        premise("again off", vout_again < 0.05 && !reg_again, $sformatf("VOUT discharged to %0.3f V, REG low", vout_again));
        vref_again = VREF;
        rise_again = -1;
        #(10 * CLK_NS);
        restart = $realtime;
        en_again = 1;
        judged("again 2", 1'b1, CLK_NS, AGAIN);
        premise("again 2", cycles(restart, rise_again) >= LO + 2 && cycles(restart, rise_again) <= HI - 2,
                $sformatf("REG rose %0.1f cycles after the second EN, inside the window", cycles(restart, rise_again)));
      end

      begin : case_drop
        real previous;
        wait (en_drop);
        judged("drop 1", 1'b1, CLK_NS, DROP);

        // EN falls 10 ns after a trip in regulation, inside the comparator's 30 ns delay
        do begin
          previous = vout_drop;
          @(vout_drop);
        end while (!(previous / 3.0 < VREF && vout_drop / 3.0 >= VREF && !reg_drop));
        #10 en_drop = 0;
        premise("drop off", vout_drop / 3.0 >= VREF && !reg_drop,
                $sformatf("EN fell 10 ns after a trip, VOUT %0.3f V, REG still low", vout_drop));

        // held low until VOUT has discharged, then a second start
        #(5 * CLK_NS);
        check("drop off", "done", done[DROP], 1'b0);
        check("drop off", "pass", pass[DROP], 1'b0);
        for (int n = 0; n < 1000 && vout_drop >= 0.05; n++)
          #(CLK_NS);
        premise("drop off", vout_drop < 0.05 && !reg_drop,
                $sformatf("VOUT discharged to %0.3f V, REG low", vout_drop));
        rise_drop = -1;
        @(negedge clk);
        #(CLK_NS / 4);
        start_drop = $realtime;
        en_drop = 1;
        judged("drop 2", 1'b1, CLK_NS, DROP);
        premise("drop 2", cycles(start_drop, rise_drop) >= LO + 2 && cycles(start_drop, rise_drop) <= HI - 2,
                $sformatf("REG rose %0.1f cycles after the second EN, inside the window",
                          cycles(start_drop, rise_drop)));
        premise("drop 2", rise_drop >= 0 && vout_at_rise_drop >= 3.0 * VREF - 0.05,
                $sformatf("VOUT %0.3f V as REG rose, so the pump ran again", vout_at_rise_drop));
      end

      begin : case_steps
        wait (en_step[BELOW]);
        fork
          stepped("LO - 1", BELOW, 0, LO + 2, 1'b0, HI + 20);
          stepped("LO", AT_LO, 0, LO + 3, 1'b1, HI + 20);
          stepped("HI", AT_HI, 0, HI + 3, 1'b1, HI + 20);
          stepped("HI + 1", ABOVE, 0, HI + 4, 1'b0, HI + 20);
          stepped("never", NEVER, 0, HI + 4, 1'b0, HI + 20);
        join
      end

      // A low pulse on EN shorter than a period is seen only if a clock edge samples it. Between
      // two edges it is missed and the verdict stands, while the pulse falls and rises again,
      // as the macro's REG would. Across an edge it is a whole restart, timed from its end.
      begin : case_missed
        wait (en_step[MISSED]);
        fork
          #(100 * CLK_NS) reg_step[MISSED] = 1;
          stepped("missed 1", MISSED, 0, 103, 1'b1, 110);
        join
        @(posedge clk);
        #(0.3 * CLK_NS) {en_step[MISSED], reg_step[MISSED]} = 2'b00;
        #(0.4 * CLK_NS) en_step[MISSED] = 1;
        fork
          #(16 * CLK_NS) reg_step[MISSED] = 1;
          stepped("missed 2", MISSED, 0, 0, 1'b1, 40);
        join
      end

      begin : case_seen
        wait (en_step[SEEN]);
        fork
          #((LO - 1) * CLK_NS) reg_step[SEEN] = 1;
          stepped("seen 1", SEEN, 0, LO + 2, 1'b0, 30);
        join
        @(posedge clk);
        #(0.8 * CLK_NS) {en_step[SEEN], reg_step[SEEN]} = 2'b00;
        #(0.4 * CLK_NS) en_step[SEEN] = 1;
        fork
          #(60 * CLK_NS) reg_step[SEEN] = 1;
          stepped("seen 2", SEEN, 2, 63, 1'b1, 80);
        join
      end

      // Reset released with EN already high is a start at the release: the count runs from it,
      // and a REG that is already high gives a count of 0 and fails.
      begin : case_released
        wait (en_good);
        #(40 * CLK_NS);
        check("released", "done in reset", done_step[RELEASED], 1'b0);
        check("held", "done in reset", done_step[HELD], 1'b0);
        rst_late_n = 1;
        fork
          #(LO * CLK_NS) reg_step[RELEASED] = 1;
          stepped("released", RELEASED, 0, LO + 3, 1'b1, LO + 20);
          stepped("held", HELD, 0, 3, 1'b0, LO + 20);
        join
      end
    join

    $display("failures = %0d", failures);
    $finish;
  end

  // A hung case still reports, with one failure more.
  initial begin
    #500us;
    $display("FAIL  watchdog: the cases had not finished at 500 us");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
