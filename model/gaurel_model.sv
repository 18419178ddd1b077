// Gaurel model top: the analog model around the logic, with an APB master that runs one case
`timescale 1ps / 1fs

`ifndef GAUREL_CONTROLLER
`define GAUREL_CONTROLLER gaurel_ctrl
`endif

module gaurel_model;
  localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1, BAND = 4'h2, ICP = 4'h3;
  localparam logic [3:0] GAIN_LOW = 4'h4, GAIN_HIGH = 4'h5, COUNT_LOW = 4'h6, COUNT_HIGH = 4'h7;
  localparam int RESET_CYCLES = 8;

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

  `GAUREL_CONTROLLER control (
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

  initial begin
    logic [7:0] status, band_read, icp_read, gain_low, gain_high, count_low, count_high;
    longint cycles;

    wait (analog.loaded);
    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n <= 1'b1;

    if (analog.mode_manual != 0) begin
      apb_write(CTRL, 8'h02);
      apb_write(BAND, 8'(analog.manual_band));
      apb_write(ICP, 8'(analog.manual_icp));
      apb_write(CTRL, 8'h03);
    end else begin
      apb_write(CTRL, 8'h01 | (analog.autorecal != 0 ? 8'h04 : 8'h00) | (analog.half_chord != 0 ? 8'h10 : 8'h00));
    end

    // A manual run lasts its duration from the loop closing, an automatic one from time zero.
    if (analog.mode_manual != 0) begin
      while (analog.pfd_now !== 1'b1) @(posedge ref_clk);
      cycles = longint'(analog.duration * analog.fref);
    end else begin
      cycles = longint'(analog.duration * analog.fref - analog.now * analog.fref) - 24;
    end
    repeat (cycles) @(posedge ref_clk);

    apb_read(STATUS, status);
    apb_read(BAND, band_read);
    apb_read(ICP, icp_read);
    apb_read(GAIN_LOW, gain_low);
    apb_read(GAIN_HIGH, gain_high);
    apb_read(COUNT_LOW, count_low);
    apb_read(COUNT_HIGH, count_high);
    analog.record_register("status", int'(status));
    analog.record_register("band", int'(band_read));
    analog.record_register("icp", int'(icp_read));
    analog.record_register("gain", int'({gain_high, gain_low}));
    analog.record_register("count", int'({count_high, count_low}));
    analog.finish_records();
    $finish;
  end

endmodule
