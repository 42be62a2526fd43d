// Reset test of the sequencer in Icarus; prints unknown_outputs = N
`timescale 1ns/1ps
module nicop_seq_reset;

  localparam real CLK_NS = 50.0;
  localparam int  SPAN = 1000;

  logic clk = 0;
  always #(CLK_NS / 2) clk = ~clk;

  logic rst_n = 1'bx, en = 1'bx, REG = 1'bx;
  logic pass, done;

  nicop_seq dut (.clk, .rst_n, .en, .REG, .pass, .done);

  // checks
  bit checking = 0;
  int unknown_pass = 0, unknown_done = 0, samples = 0;
  always @(clk) if (checking) begin
    #1;
    samples++;
    if ($isunknown(pass)) begin
      if (unknown_pass == 0) $display("unknown pass = %b at %0.0f ns", pass, $realtime);
      unknown_pass++;
    end
    if ($isunknown(done)) begin
      if (unknown_done == 0) $display("unknown done = %b at %0.0f ns", done, $realtime);
      unknown_done++;
    end
  end

  // stimulus
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(CLK_NS / 4);
  endtask

  initial begin
    // unknown inputs and no reset yet, outputs not judged
    cycles(6);

    // reset asserted while the inputs are still unknown
    rst_n = 0;
    #1 checking = 1;
    cycles(4);
    en = 0;
    REG = 0;
    cycles(2);
    rst_n = 1;

    // a start that regulates inside the window
    cycles(3);
    en = 1;
    cycles(60);
    REG = 1;
    cycles(20);

    // off, then a start with no regulation, into the timeout
    en = 0;
    REG = 0;
    cycles(10);
    en = 1;
    cycles(450);

    // reset asserted and released while EN and REG are high
    REG = 1;
    cycles(5);
    rst_n = 0;
    cycles(3);
    rst_n = 1;
    cycles(30);

    // off and idle for the rest of the span
    en = 0;
    REG = 0;
    cycles(SPAN - 593);

    checking = 0;
    $display("checked pass and done at %0d clock edges", samples);
    $display("unknown_outputs = %0d", (unknown_pass > 0) + (unknown_done > 0));
    $finish;
  end

endmodule
