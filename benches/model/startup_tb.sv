// Start-up of the model with the stimulus of the regulation bench: EN at 0.2005 us, 20 pF, 5 uA
`timescale 1ns/1ps

module startup_tb;

  parameter real    K          = 0.9;
  parameter real    VT         = 1.0;
  parameter real    CSTAGE     = 2.0e-12;
  parameter real    IMAX       = 40.0e-6;
  parameter real    COUT       = 57.0e-12;
  parameter real    RDIVIDER   = 640.0e3;
  parameter real    VDDCORNER  = 1.2;
  parameter real    VREFCORNER = 0.833;
  parameter real    LIMIT      = 2.40;
  parameter real    TIMEOUT    = 22000.0;

  real vdd = VDDCORNER, vref = VREFCORNER, iload = 5.0e-6;
  real vout, atest;
  logic en = 1'b0, clk = 1'b0, reg_flag;

  nicop #(.K(K), .VT(VT), .CSTAGE(CSTAGE), .IMAX(IMAX), .COUT(COUT), .CLOAD(20.0e-12),
          .RDIVIDER(RDIVIDER)) dut (
    .VDD(vdd), .EN(en), .CLK(clk), .TCLK(1'b0), .TM(1'b0), .VREF(vref), .ILOAD(iload),
    .VOUT(vout), .ATEST(atest), .REG(reg_flag)
  );

  // 20 MHz, first rise at 10.25 ns (mid-edge of the bench's 0.5 ns ramp)
  initial begin
    #10.25;
    forever begin
      clk = 1'b1;
      #25.0 clk = 1'b0;
      #25.0;
    end
  end

  // EN at VDD/2 at 200.5 ns
  realtime enabled;
  initial begin
    #200.5 en = 1'b1;
    enabled = $realtime;
  end

  initial begin
    wait (en && vout >= LIMIT);
    $display("t_start_us = %.6f", ($realtime - enabled) * 1.0e-3);
    $display("vout_at_start = %.6f", vout);
    $finish;
  end

  initial begin
    #(TIMEOUT);
    $display("error: VOUT never reached %.2f V within %.1f us", LIMIT, TIMEOUT * 1.0e-3);
    $finish;
  end

endmodule
