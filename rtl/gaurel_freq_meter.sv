// Window counter of fcnt edges against REF.
// Every reference cycle the advance of each synchronised edge counter since
// the cycle before (at most a few edges, so a 4-bit difference holds it) is
// added into an accumulator. A start request waits out a short settle time
// (when asked), then counts 64, 256 or 1024 cycles of advances and reports
// the sum. With chain set the next window starts on the following cycle, so
// back-to-back windows neither drop nor repeat an edge.
module gaurel_freq_meter #(
  parameter int WIDTH = 4,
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
  output logic [12:0]      count,
  output logic             valid
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  state_t           state;
  logic [9:0]       remaining;
  logic [9:0]       window_last;
  logic             first_cycle;
  logic [WIDTH-1:0] rising_last;
  logic [WIDTH-1:0] falling_last;
  logic [WIDTH:0]   advance;
  logic [12:0]      total;
  logic [12:0]      sum;
  logic             reported;

  // A window that ended just before a new request belongs to the old one, so
  // its report is dropped in the cycle that the request arrives.
  assign valid = reported && !start;

  always_comb begin
    case (window)
      2'd0:    window_last = 10'd63;
      2'd1:    window_last = 10'd255;
      default: window_last = 10'd1023;
    endcase
  end

  assign sum = (first_cycle ? 13'd0 : total) + 13'(advance);

  // edges per cycle, one register stage ahead of the accumulator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rising_last  <= '0;
      falling_last <= '0;
      advance      <= '0;
    end else begin
      rising_last  <= rising_count;
      falling_last <= falling_count;
      advance      <= {1'b0, WIDTH'(rising_count - rising_last)} + {1'b0, WIDTH'(falling_count - falling_last)};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      remaining   <= '0;
      first_cycle <= 1'b0;
      total       <= '0;
      count       <= '0;
      reported    <= 1'b0;
    end else begin
      reported <= 1'b0;
      if (!enable) begin
        state <= IDLE;
      end else if (start) begin
        first_cycle <= 1'b1;
        if (settle) begin
          state     <= SETTLE;
          remaining <= 10'(SETTLE_CYCLES - 1);
        end else begin
          state     <= COUNT;
          remaining <= window_last;
        end
      end else begin
        case (state)
          SETTLE: begin
            if (remaining == '0) begin
              state     <= COUNT;
              remaining <= window_last;
            end else begin
              remaining <= remaining - 1'b1;
            end
          end

          COUNT: begin
            first_cycle <= 1'b0;
            total       <= sum;
            if (remaining == '0) begin
              count       <= sum;
              reported    <= 1'b1;
              first_cycle <= 1'b1;
              remaining   <= window_last;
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
