// Pump trim from the selected band's measured gain.
// Two 1024-cycle counts give the count difference D over 0.4 to 1.2 V, or
// twice the difference over the half chord on the side of the predicted lock
// point. The pump code round(TRIM_PRODUCT / D) - 16, clamped to 0..15, is
// found by stepping through the 15 code thresholds instead of dividing.
module gaurel_gain_trim #(
  parameter int TRIM_PRODUCT = 2970,
  parameter int GAIN_MIN = 70,
  parameter int GAIN_MAX = 165
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        half_chord,
  input  logic        lock_point_low,
  input  logic [12:0] count,
  input  logic        count_valid,
  output logic        measure,
  output logic [1:0]  level,
  output logic        done,
  output logic        failed,
  output logic [2:0]  code,
  output logic [15:0] difference,
  output logic [3:0]  icp
);

  localparam logic [1:0] LEVEL_LOW  = 2'b00;
  localparam logic [1:0] LEVEL_MID  = 2'b01;
  localparam logic [1:0] LEVEL_HIGH = 2'b10;
  localparam logic signed [15:0] DIFFERENCE_MIN = 16'(GAIN_MIN);
  localparam logic signed [15:0] DIFFERENCE_MAX = 16'(GAIN_MAX);
  localparam logic [15:0] DOUBLE_PRODUCT = 16'(2 * TRIM_PRODUCT);

  typedef enum logic [2:0] {IDLE, FIRST, SECOND, UPPER, CHECK, CODE} state_t;

  state_t      state;
  logic        half;
  logic [12:0] first_count;
  logic [15:0] threshold;
  logic [15:0] step;
  logic [3:0]  steps_left;

  // The subtraction is split over two cycles at bit 7, so no reference cycle
  // carries a borrow through all 13 bits.
  logic [5:0]  second_upper;
  logic [7:0]  lower;
  logic signed [8:0]  upper;
  logic signed [15:0] raw_difference;

  assign upper          = signed'({3'b000, first_count[12:7]}) - signed'({3'b000, second_upper})
                        - signed'({8'b0, lower[7]});
  assign raw_difference = {upper, lower[6:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      half        <= 1'b0;
      first_count <= '0;
      second_upper <= '0;
      lower       <= '0;
      threshold   <= '0;
      step        <= '0;
      steps_left  <= '0;
      measure     <= 1'b0;
      level       <= LEVEL_MID;
      done        <= 1'b0;
      failed      <= 1'b0;
      code        <= '0;
      difference  <= '0;
      icp         <= '0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;

      if (start) begin
        state   <= FIRST;
        half    <= half_chord;
        level   <= (half_chord && !lock_point_low) ? LEVEL_MID : LEVEL_LOW;
        measure <= 1'b1;
        failed  <= 1'b0;
        code    <= '0;
        icp     <= '0;
      end else begin
        case (state)
          FIRST: if (count_valid) begin
            first_count <= count;
            level       <= (half && lock_point_low) ? LEVEL_MID : LEVEL_HIGH;
            measure     <= 1'b1;
            state       <= SECOND;
          end

          SECOND: if (count_valid) begin
            second_upper <= count[12:7];
            lower        <= {1'b0, first_count[6:0]} - {1'b0, count[6:0]};
            level        <= LEVEL_MID;
            state        <= UPPER;
          end

          UPPER: begin
            difference <= half ? raw_difference <<< 1 : raw_difference;
            state      <= CHECK;
          end

          CHECK: begin
            if ($signed(difference) < DIFFERENCE_MIN) begin
              failed <= 1'b1;
              code   <= 3'd3;
              done   <= 1'b1;
              state  <= IDLE;
            end else if ($signed(difference) > DIFFERENCE_MAX) begin
              failed <= 1'b1;
              code   <= 3'd4;
              done   <= 1'b1;
              state  <= IDLE;
            end else begin
              // code k is reached when (2 (16 + k) - 1) x D <= 2 x TRIM_PRODUCT
              threshold  <= (difference << 5) + difference;
              step       <= difference << 1;
              steps_left <= 4'd15;
              state      <= CODE;
            end
          end

          CODE: begin
            if (threshold <= DOUBLE_PRODUCT && steps_left != 4'd0) begin
              icp        <= icp + 4'd1;
              threshold  <= threshold + step;
              steps_left <= steps_left - 4'd1;
            end else begin
              done  <= 1'b1;
              state <= IDLE;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
