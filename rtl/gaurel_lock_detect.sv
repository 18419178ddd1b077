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

  localparam logic [12:0] TARGET = 13'd1536;
  localparam int LIMIT = 15;

  // Errors are clipped to +/-15 counts to keep the sum small. A clipped window
  // also counts as drift on its own, because two large errors of opposite sign
  // could otherwise cancel in the clipped sum.
  logic              sample_valid;
  logic signed [4:0] error;
  logic              saturated;

  logic signed [4:0] history [3];
  logic [2:0]        saturated_history;
  logic [2:0]        good_windows;
  logic signed [6:0] drift;
  logic              window_good;
  logic              drifting;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_valid <= 1'b0;
      error        <= '0;
      saturated    <= 1'b0;
    end else begin
      sample_valid <= count_valid;
      if (count_valid) begin
        saturated <= (count > TARGET + 13'(LIMIT)) || (count < TARGET - 13'(LIMIT));
        if (count > TARGET + 13'(LIMIT)) error <= 5'sd15;
        else if (count < TARGET - 13'(LIMIT)) error <= -5'sd15;
        else error <= 5'(count - TARGET);
      end
    end
  end

  always_comb begin
    drift       = 7'(error) + 7'(history[0]) + 7'(history[1]) + 7'(history[2]);
    window_good = (error >= -5'sd1) && (error <= 5'sd1);
    drifting    = (drift >= 7'sd2) || (drift <= -7'sd2) || saturated || (|saturated_history);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 3; i++) history[i] <= '0;
      saturated_history <= '0;
      good_windows      <= '0;
      lock              <= 1'b0;
      lost              <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        for (int i = 0; i < 3; i++) history[i] <= '0;
        saturated_history <= '0;
        good_windows      <= '0;
        lock              <= 1'b0;
      end else if (sample_valid) begin
        history[2]        <= history[1];
        history[1]        <= history[0];
        history[0]        <= error;
        saturated_history <= {saturated_history[1:0], saturated};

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
