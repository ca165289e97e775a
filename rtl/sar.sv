module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [7:0] sel,
    output logic [7:0] code,
    output logic       done
);

  logic       busy;
  logic [2:0] bit_index;
  logic [7:0] decided;

  // keep the trial bit when the sensor outweighs the array, then try the next one
  always_comb begin
    decided = sel;
    decided[bit_index] = cmp;
    if (bit_index != 3'd0) decided[bit_index - 3'd1] = 1'b1;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      bit_index <= 3'd7;
      sel       <= 8'h00;
      code      <= 8'h00;
      done      <= 1'b0;
    end else if (!busy) begin
      if (start) begin
        busy      <= 1'b1;
        bit_index <= 3'd7;
        sel       <= 8'h80;
        done      <= 1'b0;
      end
    end else begin
      sel       <= decided;
      bit_index <= bit_index - 3'd1;
      if (bit_index == 3'd0) begin
        busy <= 1'b0;
        code <= decided;
        done <= 1'b1;
      end
    end
  end

endmodule
