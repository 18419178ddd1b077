// Gaurel model with the C bring-up driver as its APB master, through a lock-step DPI bridge
`timescale 1ps / 1fs

module gaurel_driver_top;
  localparam int RESET_CYCLES = 8;
  localparam real MICROSECOND = 1.0e6;

  // request kinds of sw/bridge/gaurel_bridge.c
  localparam int REQUEST_DONE = 0, REQUEST_WRITE = 1, REQUEST_READ = 2, REQUEST_WAIT = 3;

  import "DPI-C" function int gaurel_bridge_configure(
    input int manual, input int band, input int icp, input int autorecal, input int half_chord,
    input int calibration_budget_us, input int lock_budget_us, input int poll_interval_us);
  import "DPI-C" function int gaurel_bridge_next(input int read_data, output int address, output int value);
  import "DPI-C" function int gaurel_bridge_report(
    output int outcome, output int status, output int failure_code, output int band, output int icp,
    output int gain, output int count, output int calibration_us, output int lock_us, output int requests);

  logic       ref_clk, fcnt, fdiv;
  logic       rst_n = 1'b0;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       pready, pslverr;
  logic       bias_en, ldo_en, out_en, cal_en, pfd_en, div_rst, lock;
  logic [3:0] band, icp;
  logic [1:0] cal_level;

  gaurel_analog_model analog (.*);

  gaurel_ctrl control (
    .ref_clk, .rst_n, .fcnt, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .bias_en, .ldo_en, .out_en, .band, .icp, .cal_en, .cal_level, .pfd_en, .div_rst, .lock
  );

  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge ref_clk);
    psel <= 1'b1;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= data;
    @(posedge ref_clk);
    penable <= 1'b1;
    @(posedge ref_clk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  // prdata is taken at the edge that ends the access phase, before the slave's flops move
  task automatic apb_read(input logic [3:0] address, output logic [7:0] data);
    @(posedge ref_clk);
    psel <= 1'b1;
    pwrite <= 1'b0;
    paddr <= address;
    @(posedge ref_clk);
    penable <= 1'b1;
    @(posedge ref_clk);
    data = prdata;
    psel <= 1'b0;
    penable <= 1'b0;
  endtask

  function automatic int plusarg(string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) value = -1;
    return value;
  endfunction

  // watchdog
  initial begin
    wait (analog.loaded);
    #(analog.duration * 1.0e12);
    $fatal(1, "gaurel_driver_top: the driver has not returned after %g s", analog.duration);
  end

  initial begin
    int kind, address, value, read_data, hold_us;
    int outcome, status, failure_code, band_read, icp_read, gain, count, calibration_us, lock_us, requests;
    logic [7:0] data;

    wait (analog.loaded);
    if (gaurel_bridge_configure(analog.mode_manual, analog.manual_band, analog.manual_icp, analog.autorecal,
                                analog.half_chord, plusarg("calibration_budget_us"), plusarg("lock_budget_us"),
                                plusarg("poll_interval_us")) != 0)
      $fatal(1, "gaurel_driver_top: the bridge refused the driver's settings");
    hold_us = plusarg("hold_us");

    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n <= 1'b1;

    // driver requests
    read_data = 0;
    kind = gaurel_bridge_next(read_data, address, value);
    while (kind != REQUEST_DONE) begin
      case (kind)
        REQUEST_WRITE: apb_write(4'(address), 8'(value));
        REQUEST_READ: begin
          apb_read(4'(address), data);
          read_data = int'(data);
        end
        REQUEST_WAIT: #(value * MICROSECOND);
        default: $fatal(1, "gaurel_driver_top: the driver's calls changed on a rerun, or were too many");
      endcase
      kind = gaurel_bridge_next(read_data, address, value);
    end

    if (gaurel_bridge_report(outcome, status, failure_code, band_read, icp_read, gain, count, calibration_us,
                             lock_us, requests) != 0)
      $fatal(1, "gaurel_driver_top: the bridge has no report");
    if (hold_us > 0) #(hold_us * MICROSECOND);

    analog.record_register("status", status);
    analog.record_register("band", band_read);
    analog.record_register("icp", icp_read);
    analog.record_register("gain", gain);
    analog.record_register("count", count);
    analog.record_register("driver_outcome", outcome);
    analog.record_register("driver_failure_code", failure_code);
    analog.record_register("driver_calibration_us", calibration_us);
    analog.record_register("driver_lock_us", lock_us);
    analog.record_register("driver_requests", requests);
    analog.record_register("lock_at_end", int'(lock === 1'b1));
    analog.finish_records();
    $finish;
  end

endmodule
