// Self-test sequencer of the NICOP charge pump. It counts cycles of the macro's selected clock from
// the rise of en to the first high REG, and raises pass only when that count lies in LO..HI. done
// rises with REG, or once the count passes HI without it, in which case pass stays low. Dropping en
// clears everything for the next start.
module nicop_seq #(
  parameter int LO = 20,
  parameter int HI = 400
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic REG,  // the macro's pin name; lower-case reg is a keyword
  output logic pass,
  output logic done
);

  localparam int WIDTH = $clog2(HI + 2);

  logic [1:0] en_sync, reg_sync;
  logic [WIDTH-1:0] count;

  // synchronisers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_sync  <= '0;
      reg_sync <= '0;
    end else begin
      en_sync  <= {en_sync[0], en};
      reg_sync <= {reg_sync[0], REG};
    end

  // count and judge
  // The count stops at HI + 1, where done is raised, so it saturates and never wraps.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      pass  <= 1'b0;
      done  <= 1'b0;
    end else if (!en_sync[1]) begin
      count <= '0;
      pass  <= 1'b0;
      done  <= 1'b0;
    end else if (!done) begin
      if (reg_sync[1]) begin
        done <= 1'b1;
        pass <= count >= WIDTH'(LO) && count <= WIDTH'(HI);
      end else if (count > WIDTH'(HI)) begin
        done <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end

endmodule
