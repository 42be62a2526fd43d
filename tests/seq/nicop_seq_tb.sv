// Self-checking sequencer bench around the macro's real-number model; prints failures = N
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
  logic en_good = 0, en_dead = 0, en_early = 0, en_late = 0, en_stuck = 0, en_again = 0;
  real  vref_again = 0.0, vref_stuck = 0.0, vref = VREF, iload = ILOAD;
  logic tm_off = 0, tm_on = 1;
  logic reg_good, reg_dead, reg_early, reg_late, reg_stuck, reg_again;
  logic [5:0] pass, done;
  localparam int GOOD = 0, DEAD = 1, EARLY = 2, LATE = 3, STUCK = 4, AGAIN = 5;

  real  vdd = 1.2;
  real  vout_good, vout_dead, vout_early, vout_late, vout_stuck, vout_again;
  real  atest_good, atest_dead, atest_early, atest_late, atest_stuck, atest_again;

  nicop good (
    .VDD(vdd), .EN(en_good), .CLK(clk), .TCLK(tclk), .TM(tm_off), .VREF(vref), .ILOAD(iload),
    .VOUT(vout_good), .ATEST(atest_good), .REG(reg_good));
  nicop_seq seq_good (.clk, .rst_n, .en(en_good), .REG(reg_good), .pass(pass[GOOD]), .done(done[GOOD]));

  // open-circuit voltage below the trip point 3 * VREF
  nicop #(.VOC(2.2)) dead (
    .VDD(vdd), .EN(en_dead), .CLK(clk), .TCLK(tclk), .TM(tm_off), .VREF(vref), .ILOAD(iload),
    .VOUT(vout_dead), .ATEST(atest_dead), .REG(reg_dead));
  nicop_seq seq_dead (.clk, .rst_n, .en(en_dead), .REG(reg_dead), .pass(pass[DEAD]), .done(done[DEAD]));

  // a thousand times stronger, so it trips within a cycle or two of the macro being ready
  nicop #(.ROUT(150.0)) early (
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

  // first REG rise after each start
  realtime rise_good = -1, rise_dead = -1, rise_early = -1, rise_late = -1, rise_stuck = -1, rise_again = -1;
  always @(posedge reg_good)  if (rise_good < 0)  rise_good = $realtime;
  always @(posedge reg_dead)  if (rise_dead < 0)  rise_dead = $realtime;
  always @(posedge reg_early) if (rise_early < 0) rise_early = $realtime;
  always @(posedge reg_late)  if (rise_late < 0)  rise_late = $realtime;
  always @(posedge reg_stuck) if (rise_stuck < 0) rise_stuck = $realtime;
  always @(posedge reg_again) if (rise_again < 0) rise_again = $realtime;

  // Starts fall a quarter period after a CLK edge, away from both clocks' edges.
  realtime start;
  initial begin
    #(5 * CLK_NS + CLK_NS / 4) rst_n = 1;
    #(4 * CLK_NS);
    start = $realtime;
    {en_good, en_dead, en_early, en_late, en_stuck, en_again} = '1;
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
