// Band search with vtune held at 0.8 V (band 0 is the fastest).
// A binary search sets the band bits from the top on 64-cycle counts, the last
// bit on a 256-cycle count. The neighbours of the best band so far are then
// counted at 256 cycles until neither is nearer the target, which also undoes
// a wrong early step. An end band that still misses is counted once more at
// 0.4 or 1.2 V, and the search fails if the target is out of reach there too.
module gaurel_band_search #(
  // A slow band's 256-cycle count error is taken this much larger, so that a
  // target near the middle of two bands goes to the faster one, whose lock
  // point lies above 0.8 V. The loop closes with the reference ahead by about
  // the dividers' delay (0.8 ns at ss_hot), which first swings vtune down.
  parameter int SLOW_BIAS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [12:0] count,
  input  logic        count_valid,
  output logic        measure,
  output logic [1:0]  window,
  output logic [3:0]  band,
  output logic [1:0]  level,
  output logic        done,
  output logic        failed,
  output logic [2:0]  code,
  output logic        lock_point_low
);

  localparam logic [12:0] TARGET_SHORT = 13'd384;   // 6 x 64
  localparam logic [12:0] TARGET_LONG  = 13'd1536;  // 6 x 256
  localparam logic [1:0]  WINDOW_SHORT = 2'd0;
  localparam logic [1:0]  WINDOW_LONG  = 2'd1;
  localparam logic [1:0]  LEVEL_LOW    = 2'b00;
  localparam logic [1:0]  LEVEL_MID    = 2'b01;
  localparam logic [1:0]  LEVEL_HIGH   = 2'b10;

  typedef enum logic [2:0] {IDLE, BINARY, NEIGHBOUR, END_CHECK} state_t;

  state_t      state;
  logic [1:0]  bit_index;
  logic [15:0] measured;
  logic [3:0]  best_band;
  logic [12:0] best_error;

  // The count is registered with its distance from target and its side, the
  // distance is then compared with the best so far, and only the third cycle
  // decides, so each cycle holds one carry chain.
  logic        sample_valid;
  logic        compared;
  logic [12:0] error;
  logic        slow;
  logic        fast;
  logic        short_slow;
  logic        closer;
  logic        best_slow;
  logic        best_fast;

  logic        nearer;
  logic [3:0]  next_best;
  logic        next_best_slow;
  logic        next_best_fast;
  logic        probe_lower;
  logic        probe_upper;
  logic [15:0] measured_now;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_valid <= 1'b0;
      compared     <= 1'b0;
      error        <= '0;
      slow         <= 1'b0;
      fast         <= 1'b0;
      short_slow   <= 1'b0;
      closer       <= 1'b0;
    end else begin
      sample_valid <= count_valid && !start;
      compared     <= sample_valid && !start;
      closer       <= error < best_error;
      if (count_valid) begin
        error      <= (count >= TARGET_LONG) ? count - TARGET_LONG : TARGET_LONG - count;
        slow       <= count < TARGET_LONG;
        fast       <= count > TARGET_LONG;
        short_slow <= count < TARGET_SHORT;
        // a slow band's error with its bias, overriding the plain distance above
        if (count < TARGET_LONG) error <= TARGET_LONG - count + 13'(SLOW_BIAS);
      end
    end
  end

  always_comb begin
    measured_now   = measured | (16'd1 << band);
    nearer         = (state == BINARY) || closer;
    next_best      = nearer ? band : best_band;
    next_best_slow = nearer ? slow : best_slow;
    next_best_fast = nearer ? fast : best_fast;
    probe_lower    = (next_best != 4'd0) && !measured_now[next_best - 4'd1];
    probe_upper    = (next_best != 4'd15) && !measured_now[next_best + 4'd1];
  end

  assign lock_point_low = best_slow;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      bit_index  <= '0;
      measured   <= '0;
      band       <= 4'd8;
      level      <= LEVEL_MID;
      best_band  <= '0;
      best_error <= '0;
      best_slow  <= 1'b0;
      best_fast  <= 1'b0;
      measure    <= 1'b0;
      window     <= WINDOW_SHORT;
      done       <= 1'b0;
      failed     <= 1'b0;
      code       <= '0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;

      if (start) begin
        state     <= BINARY;
        bit_index <= 2'd3;
        measured  <= '0;
        band      <= 4'b1000;
        level     <= LEVEL_MID;
        measure   <= 1'b1;
        window    <= WINDOW_SHORT;
        failed    <= 1'b0;
        code      <= '0;
      end else if (compared) begin
        case (state)
          BINARY: begin
            if (bit_index != 2'd0) begin
              if (short_slow) band[bit_index] <= 1'b0;
              band[bit_index - 2'd1] <= 1'b1;
              bit_index <= bit_index - 2'd1;
              window    <= (bit_index == 2'd1) ? WINDOW_LONG : WINDOW_SHORT;
              measure   <= 1'b1;
            end else begin
              // band ends in 1 here, so a lower neighbour always exists
              measured   <= measured_now;
              best_band  <= band;
              best_error <= error;
              best_slow  <= slow;
              best_fast  <= fast;
              band       <= band - 4'd1;
              window     <= WINDOW_LONG;
              measure    <= 1'b1;
              state      <= NEIGHBOUR;
            end
          end

          NEIGHBOUR: begin
            measured   <= measured_now;
            best_band  <= next_best;
            best_slow  <= next_best_slow;
            best_fast  <= next_best_fast;
            if (nearer) best_error <= error;
            if (probe_lower || probe_upper) begin
              band    <= probe_lower ? next_best - 4'd1 : next_best + 4'd1;
              measure <= 1'b1;
            end else begin
              band <= next_best;
              if (next_best == 4'd0 && next_best_slow) begin
                level   <= LEVEL_LOW;
                measure <= 1'b1;
                state   <= END_CHECK;
              end else if (next_best == 4'd15 && next_best_fast) begin
                level   <= LEVEL_HIGH;
                measure <= 1'b1;
                state   <= END_CHECK;
              end else begin
                done  <= 1'b1;
                state <= IDLE;
              end
            end
          end

          END_CHECK: begin
            level <= LEVEL_MID;
            done  <= 1'b1;
            state <= IDLE;
            if (band == 4'd0 && slow) begin
              failed <= 1'b1;
              code   <= 3'd1;
            end else if (band == 4'd15 && fast) begin
              failed <= 1'b1;
              code   <= 3'd2;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
