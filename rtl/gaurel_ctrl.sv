// Gaurel control logic: start-up sequencer, band search, gain trim, lock
// detection and the APB registers, all on REF.
// fcnt (fvco/8) is counted on both edges by two free-running counters in its
// own domain; their Gray codes cross to REF through falling-edge synchronisers
// and one window counter serves calibration and lock detection in turn.
module gaurel_ctrl #(
  parameter int TRIM_PRODUCT = 2970,  // (16 + icp) x gain count difference over 0.4..1.2 V, 1024 cycles
  parameter int GAIN_MIN = 70,        // count difference below this: gain under the trim's range (code 3)
  parameter int GAIN_MAX = 165,       // above this: gain over the trim's range (code 4)
  parameter int BIAS_WAIT = 204,      // reference cycles, counted at 102 MHz (2 us)
  parameter int LDO_WAIT = 510        // reference cycles from ldo_en to vreg valid (5 us)
) (
  input  logic       ref_clk,   // REF, 98..102 MHz, 45..55% duty
  input  logic       rst_n,     // asynchronous assert, synchronous release inside
  input  logic       fcnt,      // fvco/8 from the divider (about 300 MHz); count BOTH edges
  input  logic       psel, penable, pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready, pslverr,
  output logic       bias_en, ldo_en, out_en,
  output logic [3:0] band,      // capacitor units switched in: band 0 is the HIGHEST frequency
  output logic [3:0] icp,       // pump current = step x (16 + icp)
  output logic       cal_en,    // replica buffer holds vtune at cal_level instead of the pump
  output logic [1:0] cal_level, // 00: 0.4 V, 01: 0.8 V, 10: 1.2 V
  output logic       pfd_en,    // loop closed
  output logic       div_rst,   // dividers held in reset (fcnt and fdiv stop)
  output logic       lock
);

  // A reference cycle holds under four edges of each counter (fvco/8 over
  // fref is at most about 3.5), so 4-bit counters never alias between samples.
  localparam int COUNTER_WIDTH = 4;
  localparam logic [1:0] WINDOW_LONG  = 2'd1;
  localparam logic [1:0] WINDOW_TRIM  = 2'd2;

  logic reset_n;

  // fcnt domain
  logic [COUNTER_WIDTH-1:0] rising_gray;
  logic [COUNTER_WIDTH-1:0] falling_gray;

  // REF domain
  logic [COUNTER_WIDTH-1:0] rising_count;
  logic [COUNTER_WIDTH-1:0] falling_count;
  logic [12:0] count;
  logic        count_valid;
  logic        meter_start;
  logic [1:0]  meter_window;

  logic        start, manual, autorecal, power_down, half_chord;
  logic [3:0]  manual_band, manual_icp;

  logic        search_start, search_measure, search_done, search_failed;
  logic [1:0]  search_window, search_level;
  logic [3:0]  search_band;
  logic [2:0]  search_code;
  logic        lock_point_low;

  logic        trim_start, trim_measure, trim_done, trim_failed;
  logic [1:0]  trim_level;
  logic [2:0]  trim_code;
  logic [3:0]  trim_icp;
  logic [15:0] gain;

  logic        searching, trimming, closed, closed_started;
  logic        lost_event, done, failed, busy;
  logic [2:0]  code;

  gaurel_reset_sync reset_sync (
    .clk(ref_clk), .rst_n, .rst_sync_n(reset_n)
  );

  // edge counters
  gaurel_edge_counter #(.WIDTH(COUNTER_WIDTH), .FALLING(1'b0)) rising_counter (
    .fcnt, .rst_n, .gray(rising_gray)
  );

  gaurel_edge_counter #(.WIDTH(COUNTER_WIDTH), .FALLING(1'b1)) falling_counter (
    .fcnt, .rst_n, .gray(falling_gray)
  );

  gaurel_gray_sync #(.WIDTH(COUNTER_WIDTH)) rising_sync (
    .clk(ref_clk), .rst_n(reset_n), .gray(rising_gray), .binary(rising_count)
  );

  gaurel_gray_sync #(.WIDTH(COUNTER_WIDTH)) falling_sync (
    .clk(ref_clk), .rst_n(reset_n), .gray(falling_gray), .binary(falling_count)
  );

  // window counter, shared in turn
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) closed_started <= 1'b0;
    else closed_started <= closed;
  end

  assign meter_start  = search_measure || trim_measure || (closed && !closed_started);
  assign meter_window = searching ? search_window : trimming ? WINDOW_TRIM : WINDOW_LONG;

  gaurel_freq_meter #(.WIDTH(COUNTER_WIDTH)) meter (
    .clk(ref_clk), .rst_n(reset_n),
    .enable(searching || trimming || closed),
    .rising_count, .falling_count,
    .start(meter_start), .settle(!closed), .window(meter_window), .chain(closed),
    .count, .valid(count_valid)
  );

  // calibration
  gaurel_band_search band_search (
    .clk(ref_clk), .rst_n(reset_n),
    .start(search_start),
    .count, .count_valid(count_valid && searching),
    .measure(search_measure), .window(search_window),
    .band(search_band), .level(search_level),
    .done(search_done), .failed(search_failed), .code(search_code),
    .lock_point_low
  );

  gaurel_gain_trim #(
    .TRIM_PRODUCT(TRIM_PRODUCT), .GAIN_MIN(GAIN_MIN), .GAIN_MAX(GAIN_MAX)
  ) gain_trim (
    .clk(ref_clk), .rst_n(reset_n),
    .start(trim_start), .half_chord,
    .lock_point_low,
    .count, .count_valid(count_valid && trimming),
    .measure(trim_measure), .level(trim_level),
    .done(trim_done), .failed(trim_failed), .code(trim_code),
    .difference(gain), .icp(trim_icp)
  );

  gaurel_lock_detect lock_detect (
    .clk(ref_clk), .rst_n(reset_n),
    .enable(closed),
    .count, .count_valid(count_valid && closed),
    .lock, .lost(lost_event)
  );

  gaurel_sequencer #(.BIAS_WAIT(BIAS_WAIT), .LDO_WAIT(LDO_WAIT)) sequencer (
    .clk(ref_clk), .rst_n(reset_n),
    .start, .manual, .autorecal, .power_down,
    .manual_band, .manual_icp,
    .search_band, .search_level, .search_done, .search_failed, .search_code,
    .trim_level, .trim_icp, .trim_done, .trim_failed, .trim_code,
    .lost_event,
    .search_start, .trim_start, .searching, .trimming, .closed,
    .bias_en, .ldo_en, .out_en, .band, .icp, .cal_en, .cal_level, .pfd_en, .div_rst,
    .done, .failed, .code, .busy
  );

  gaurel_registers registers (
    .clk(ref_clk), .rst_n(reset_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .start, .manual, .autorecal, .power_down, .half_chord, .manual_band, .manual_icp,
    .lock, .lost_event, .done, .failed, .code, .busy,
    .band, .icp, .gain, .count
  );

endmodule
