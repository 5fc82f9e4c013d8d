// Restoring divider, one quotient bit a cycle.
module ctrl_divide #(
  parameter int WIDTH         = 12,
  parameter int DIVISOR_WIDTH = 10
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [WIDTH-1:0]         dividend,
  input  logic [DIVISOR_WIDTH-1:0] divisor,
  output logic [WIDTH-1:0]         quotient,
  output logic                     busy
);

  localparam int STEP_WIDTH = $clog2(WIDTH + 1);

  logic [DIVISOR_WIDTH-1:0] remainder;
  logic [STEP_WIDTH-1:0]    steps_left;
  logic [DIVISOR_WIDTH:0]   shifted;
  logic                     fits;

  assign shifted = {remainder, quotient[WIDTH-1]};
  assign fits    = shifted >= {1'b0, divisor};
  assign busy    = steps_left != '0;

  // Dividend bits leave quotient at the top while quotient bits enter at the bottom.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quotient   <= '0;
      remainder  <= '0;
      steps_left <= '0;
    end else if (start) begin
      quotient   <= dividend;
      remainder  <= '0;
      steps_left <= STEP_WIDTH'(WIDTH);
    end else if (busy) begin
      quotient   <= {quotient[WIDTH-2:0], fits};
      remainder  <= fits ? DIVISOR_WIDTH'(shifted - {1'b0, divisor}) : shifted[DIVISOR_WIDTH-1:0];
      steps_left <= steps_left - 1'b1;
    end
  end

endmodule
