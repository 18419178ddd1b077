// Free-running fcnt edge counter with its Gray code in a second register stage.
// The Gray stage keeps the increment's carry chain and the encoding in separate
// cycles of fcnt, and the REF domain only ever sees a bus that changes one bit
// per edge.
module gaurel_edge_counter #(
  parameter int WIDTH = 4,
  parameter bit FALLING = 1'b0
) (
  input  logic             fcnt,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;

  // rst_n is released while div_rst still holds the dividers, so fcnt is
  // quiet at release and the asynchronous reset needs no synchroniser here
  if (FALLING) begin : g_falling
    always_ff @(negedge fcnt or negedge rst_n) begin
      if (!rst_n) begin
        count <= '0;
        gray  <= '0;
      end else begin
        count <= count + 1'b1;
        gray  <= count ^ (count >> 1);
      end
    end
  end else begin : g_rising
    always_ff @(posedge fcnt or negedge rst_n) begin
      if (!rst_n) begin
        count <= '0;
        gray  <= '0;
      end else begin
        count <= count + 1'b1;
        gray  <= count ^ (count >> 1);
      end
    end
  end

endmodule
