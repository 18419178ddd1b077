// Two-flop synchroniser of an fcnt-domain Gray bus on REF's falling edge,
// then Gray-to-binary conversion registered on the rising edge
module gaurel_gray_sync #(
  parameter int WIDTH = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] binary
);

  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] second;
  logic [WIDTH-1:0] decoded;

  // sampled half a cycle away from the REF rising edge, where fcnt edges line up in lock
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= '0;
      second <= '0;
    end else begin
      first  <= gray;
      second <= first;
    end
  end

  assign decoded[WIDTH-1] = second[WIDTH-1];
  for (genvar i = WIDTH - 2; i >= 0; i--) begin : g_decode
    assign decoded[i] = decoded[i+1] ^ second[i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) binary <= '0;
    else binary <= decoded;
  end

endmodule
