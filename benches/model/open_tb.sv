// Unregulated output of the model at 5 uA: the comparator never trips, VOUT settles on the pump
`timescale 1ns/1ps

module open_tb;

  parameter real    K          = 0.9;
  parameter real    VT         = 1.0;
  parameter real    CSTAGE     = 2.0e-12;
  parameter real    IMAX       = 40.0e-6;
  parameter real    COUT       = 57.0e-12;
  parameter real    RDIVIDER   = 640.0e3;
  parameter real    VDDCORNER  = 1.2;
  parameter real    SETTLE     = 100000.0;
  parameter real    WINDOW     = 1000.0;

  // VREF at 2 V puts the trip point at 6 V, above any Voc of the pump
  real vdd = VDDCORNER, vref = 2.0, iload = 5.0e-6;
  real vout, atest;
  logic en = 1'b0, clk = 1'b0, reg_flag;

  nicop #(.K(K), .VT(VT), .CSTAGE(CSTAGE), .IMAX(IMAX), .COUT(COUT), .CLOAD(20.0e-12),
          .RDIVIDER(RDIVIDER)) dut (
    .VDD(vdd), .EN(en), .CLK(clk), .TCLK(1'b0), .TM(1'b0), .VREF(vref), .ILOAD(iload),
    .VOUT(vout), .ATEST(atest), .REG(reg_flag)
  );

  always #25.0 clk = ~clk;

  // mean over the last WINDOW, sampled every nanosecond
  real sum = 0.0;
  integer count = 0;

  initial begin
    #200.0 en = 1'b1;
    #(SETTLE - WINDOW - 200.0);
    repeat (WINDOW) begin
      #1.0;
      sum = sum + vout;
      count = count + 1;
    end
    if (reg_flag)
      $display("error: the comparator tripped, so VOUT is regulated");
    $display("vout_open = %.6f", sum / count);
    $finish;
  end

endmodule
