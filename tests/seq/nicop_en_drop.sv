// EN drops in regulation around the real-number model, for the datasheet's restart figures
//
//   iverilog -g2012 -o build/en_drop.vvp model/nicop.sv rtl/nicop_seq.sv tests/seq/nicop_en_drop.sv
//   vvp -n build/en_drop.vvp
`timescale 1ns/1ps
module nicop_en_drop;

  localparam real CLK_NS = 50.0;
  localparam real VREF = 0.833;
  localparam int  TIMES = 12;
  localparam int  CASES = 4 * TIMES;

  function automatic real low_ns(input int i);
    case (i % TIMES)
      0: return 5.0;
      1: return 10.0;
      2: return 20.0;
      3: return 30.0;
      4: return 50.0;
      5: return 100.0;
      6: return 200.0;
      7: return 500.0;
      8: return 1000.0;
      9: return 1500.0;
      10: return 2000.0;
      default: return 3000.0;
    endcase
  endfunction

  logic clk = 0, tclk = 0, rst_n = 0, tm = 0;
  always #(CLK_NS / 2) clk = ~clk;
  real vdd = 1.2, vref = VREF;

  initial #(5 * CLK_NS + CLK_NS / 4) rst_n = 1;

  initial begin
    $display("load_uA low_ns after_trip_ns vout_drop_V vout_back_V vout_min_V dip_V first_count seen count pass");
    #200us;
    $finish;
  end

  for (genvar i = 0; i < CASES; i++) begin : drop
    // the first 2 TIMES cases at 0 uA and the rest at 5 uA, every second block of TIMES across an edge
    real  iload = i < 2 * TIMES ? 0.0 : 5.0e-6;
    bit   across = (i / TIMES) % 2;
    real  vout, atest;
    logic en = 0, REG, pass, done;

    nicop macro (
      .VDD(vdd), .EN(en), .CLK(clk), .TCLK(tclk), .TM(tm), .VREF(vref), .ILOAD(iload),
      .VOUT(vout), .ATEST(atest), .REG(REG));
    nicop_seq seq (.clk, .rst_n, .en, .REG, .pass, .done);

    // lowest VOUT from the drop until the restart is judged
    bit   watching = 0, seen = 0;
    real  lowest;
    always @(vout) if (watching && vout < lowest) lowest = vout;
    always @(negedge done) if (watching) seen = 1;

    initial begin
      real previous, at_drop, at_return;
      realtime trip, edge_at, at_drop_time;
      int  count, first;
      wait (rst_n);
      #(4 * CLK_NS) en = 1;
      wait (done);
      first = seq.count;

      // 15 us on, well into regulation, EN falls at the next trip
      #15us;
      do begin
        previous = vout;
        @(vout);
      end while (!(previous / 3.0 < VREF && vout / 3.0 >= VREF && !REG));
      trip = $realtime;

      // Across an edge, a short pulse is centred on the next rising clock edge.
      if (across) begin
        edge_at = $ceil(($realtime - CLK_NS / 2) / CLK_NS) * CLK_NS + CLK_NS / 2;
        if (edge_at - low_ns(i) / 2 > $realtime) #(edge_at - low_ns(i) / 2 - $realtime);
      end
      at_drop = vout;
      at_drop_time = $realtime;
      lowest = vout;
      watching = 1;
      en = 0;
      #(low_ns(i)) en = 1;
      at_return = vout;

      // the restart as the sequencer judges it
      fork : restart
        begin
          wait (seen && done);
          count = seq.count;
        end
        #(600 * CLK_NS) count = -1;
      join_any
      disable restart;
      watching = 0;
      $display("%0.0f %0.0f %0.1f %0.3f %0.3f %0.3f %0.3f %0d %0d %0d %0d", iload * 1.0e6, low_ns(i),
               at_drop_time - trip, at_drop, at_return, lowest, at_drop - lowest, first, seen, count,
               seen && done && pass);
    end
  end

endmodule
