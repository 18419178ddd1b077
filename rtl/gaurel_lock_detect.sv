// Lock and loss-of-lock detection on back-to-back 256-cycle windows.
// Lock is declared after four windows in a row that are each within one count
// of 1536 and whose errors do not add up to two counts. Once locked, lock is
// lost when the errors of the last four windows add up to two counts or more:
// a sampling error moves one count from one window to the next and cancels in
// the sum, while a frequency error accumulates.
module gaurel_lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [12:0] count,
  input  logic        count_valid,
  output logic        lock,
  output logic        lost
);

  localparam logic signed [13:0] TARGET = 14'sd1536;
  localparam logic signed [7:0]  ERROR_LIMIT = 8'sd100;

  logic signed [7:0] history [3];
  logic [2:0]        good_windows;

  logic signed [13:0] full_error;
  logic signed [7:0]  small_error;
  logic signed [7:0]  error;
  logic signed [9:0]  drift;
  logic               window_good;
  logic               drifting;

  assign full_error = signed'({1'b0, count}) - TARGET;
  assign small_error = full_error[7:0];

  // errors are clipped, which keeps the sum's width small and changes no decision
  always_comb begin
    if (full_error > 14'(ERROR_LIMIT)) error = ERROR_LIMIT;
    else if (full_error < -14'(ERROR_LIMIT)) error = -ERROR_LIMIT;
    else error = small_error;

    drift = 10'(error) + 10'(history[0]) + 10'(history[1]) + 10'(history[2]);
    window_good = (error >= -8'sd1) && (error <= 8'sd1);
    drifting = (drift >= 10'sd2) || (drift <= -10'sd2);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 3; i++) history[i] <= '0;
      good_windows <= '0;
      lock         <= 1'b0;
      lost         <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        for (int i = 0; i < 3; i++) history[i] <= '0;
        good_windows <= '0;
        lock         <= 1'b0;
      end else if (count_valid) begin
        history[2] <= history[1];
        history[1] <= history[0];
        history[0] <= error;

        if (lock) begin
          if (drifting) begin
            lock         <= 1'b0;
            lost         <= 1'b1;
            good_windows <= '0;
          end
        end else if (!window_good) begin
          good_windows <= '0;
        end else if (good_windows >= 3'd3 && !drifting) begin
          lock <= 1'b1;
        end else if (good_windows < 3'd3) begin
          good_windows <= good_windows + 3'd1;
        end
      end
    end
  end

endmodule
