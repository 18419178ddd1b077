// Window counter of fcnt edges against REF.
// A start request waits out a short settle time (when asked), takes the two
// synchronised edge counts as a baseline and, after 64, 256 or 1024 reference
// cycles, reports the sum of both counters' advances as one count. With
// chain set, the end sample of one window is the baseline of the next, so no
// edge is lost or counted twice between back-to-back windows.
module gaurel_freq_meter #(
  parameter int WIDTH = 12,
  parameter int SETTLE_CYCLES = 32
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic [WIDTH-1:0] rising_count,
  input  logic [WIDTH-1:0] falling_count,
  input  logic             start,
  input  logic             settle,
  input  logic [1:0]       window,   // 0: 64, 1: 256, 2: 1024 cycles
  input  logic             chain,
  output logic [WIDTH:0]   count,
  output logic             valid
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  state_t           state;
  logic [9:0]       remaining;
  logic [9:0]       window_last;
  logic [WIDTH-1:0] rising_base;
  logic [WIDTH-1:0] falling_base;
  logic [WIDTH-1:0] rising_advance;
  logic [WIDTH-1:0] falling_advance;

  always_comb begin
    case (window)
      2'd0:    window_last = 10'd63;
      2'd1:    window_last = 10'd255;
      default: window_last = 10'd1023;
    endcase
  end

  // each counter wraps on its own, so take the differences before adding
  assign rising_advance  = rising_count - rising_base;
  assign falling_advance = falling_count - falling_base;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      remaining    <= '0;
      rising_base  <= '0;
      falling_base <= '0;
      count        <= '0;
      valid        <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (!enable) begin
        state <= IDLE;
      end else if (start) begin
        if (settle) begin
          state     <= SETTLE;
          remaining <= 10'(SETTLE_CYCLES - 1);
        end else begin
          state        <= COUNT;
          remaining    <= window_last;
          rising_base  <= rising_count;
          falling_base <= falling_count;
        end
      end else begin
        case (state)
          SETTLE: begin
            if (remaining == '0) begin
              state        <= COUNT;
              remaining    <= window_last;
              rising_base  <= rising_count;
              falling_base <= falling_count;
            end else begin
              remaining <= remaining - 1'b1;
            end
          end

          COUNT: begin
            if (remaining == '0) begin
              count        <= {1'b0, rising_advance} + {1'b0, falling_advance};
              valid        <= 1'b1;
              rising_base  <= rising_count;
              falling_base <= falling_count;
              remaining    <= window_last;
              if (!chain) state <= IDLE;
            end else begin
              remaining <= remaining - 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
