// Register testbench of gaurel_ctrl: reset values, access rules and the start and power-down controls
`timescale 1ns / 1ps

module gaurel_ctrl_registers_tb;

  localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1, BAND = 4'h2, ICP = 4'h3;
  localparam logic [3:0] GAIN_LOW = 4'h4, GAIN_HIGH = 4'h5, COUNT_LOW = 4'h6, COUNT_HIGH = 4'h7;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       fcnt = 1'b0;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       pready, pslverr;
  logic       bias_en, ldo_en, out_en, cal_en, pfd_en, div_rst, lock;
  logic [3:0] band, icp;
  logic [1:0] cal_level;

  string problems;

  gaurel_ctrl dut (.*);

  always #5 ref_clk = ~ref_clk;

  task automatic apb(input logic write, input logic [3:0] address, input logic [7:0] data,
                     output logic [7:0] read, output logic error);
    @(posedge ref_clk);
    psel <= 1'b1;
    pwrite <= write;
    paddr <= address;
    pwdata <= data;
    @(posedge ref_clk);
    penable <= 1'b1;
    @(negedge ref_clk);
    if (pready !== 1'b1) problems = {problems, $sformatf(" pready %b;", pready)};
    read = prdata;
    error = pslverr;
    @(posedge ref_clk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  task automatic expect_read(input logic [3:0] address, input logic [7:0] expected);
    logic [7:0] value;
    logic error;
    apb(1'b0, address, 8'h00, value, error);
    if (value !== expected || error !== 1'b0)
      problems = {problems, $sformatf(" 0x%0h reads 0x%02h (error %b), expected 0x%02h;", address, value, error,
                                      expected)};
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    logic [7:0] value;
    logic error;
    apb(1'b1, address, data, value, error);
    if (error !== 1'b0) problems = {problems, $sformatf(" write to 0x%0h flagged an error;", address)};
  endtask

  task automatic report(input string name);
    if (problems.len() == 0) $display("case %s pass", name);
    else $display("case %s FAIL:%s", name, problems);
    problems = "";
  endtask

  initial begin
    logic [7:0] value;
    logic error;
    problems = "";

    #12 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // reset values
    expect_read(CTRL, 8'h00);
    expect_read(STATUS, 8'h00);
    expect_read(BAND, 8'h08);
    expect_read(ICP, 8'h08);
    expect_read(GAIN_LOW, 8'h00);
    expect_read(GAIN_HIGH, 8'h00);
    expect_read(COUNT_LOW, 8'h00);
    expect_read(COUNT_HIGH, 8'h00);
    if (bias_en !== 1'b0 || ldo_en !== 1'b0 || out_en !== 1'b0 || pfd_en !== 1'b0 || cal_en !== 1'b0
        || div_rst !== 1'b1 || lock !== 1'b0)
      problems = {problems, " outputs not at their reset values;"};
    report("reset_values");

    // unused addresses flag an error on reads and writes, and change nothing
    for (int address = 8; address < 16; address++) begin
      apb(1'b0, 4'(address), 8'h00, value, error);
      if (error !== 1'b1 || value !== 8'h00)
        problems = {problems, $sformatf(" read of 0x%0h: error %b data 0x%02h;", address, error, value)};
      apb(1'b1, 4'(address), 8'hff, value, error);
      if (error !== 1'b1) problems = {problems, $sformatf(" write to 0x%0h: error %b;", address, error)};
    end
    expect_read(CTRL, 8'h00);
    if (pslverr !== 1'b0) problems = {problems, " pslverr outside an access;"};
    report("unused_address");

    // CTRL bits read back, except start
    write(CTRL, 8'h1e);
    expect_read(CTRL, 8'h1e);
    write(CTRL, 8'h00);
    expect_read(CTRL, 8'h00);
    report("ctrl_read_back");

    // BAND and ICP are taken in manual mode only, and are read from the outputs
    write(BAND, 8'h03);
    write(ICP, 8'h0c);
    expect_read(BAND, 8'h08);
    expect_read(ICP, 8'h08);
    write(CTRL, 8'h02);
    write(BAND, 8'h03);
    write(ICP, 8'h0c);
    expect_read(BAND, 8'h03);
    expect_read(ICP, 8'h0c);
    if (band !== 4'd3 || icp !== 4'd12) problems = {problems, $sformatf(" outputs band %0d icp %0d;", band, icp)};
    write(CTRL, 8'h00);
    report("manual_codes");

    // GAIN and COUNT are read only
    write(GAIN_LOW, 8'h55);
    write(GAIN_HIGH, 8'h55);
    write(COUNT_LOW, 8'h55);
    write(COUNT_HIGH, 8'h55);
    expect_read(GAIN_LOW, 8'h00);
    expect_read(GAIN_HIGH, 8'h00);
    expect_read(COUNT_LOW, 8'h00);
    expect_read(COUNT_HIGH, 8'h00);
    report("read_only");

    // start clears itself and the sequencer powers up, bias first
    write(CTRL, 8'h01);
    expect_read(CTRL, 8'h00);
    expect_read(STATUS, 8'h80);
    if (bias_en !== 1'b1 || ldo_en !== 1'b0) problems = {problems, " bias_en and ldo_en not 1 and 0 after start;"};
    repeat (210) @(posedge ref_clk);
    if (ldo_en !== 1'b1 || out_en !== 1'b0) problems = {problems, " ldo_en not alone after the bias wait;"};
    repeat (520) @(posedge ref_clk);
    if (out_en !== 1'b1 || div_rst !== 1'b0 || cal_en !== 1'b1 || cal_level !== 2'b01)
      problems = {problems, " band search not started with vtune held at 0.8 V after the LDO wait;"};
    report("start_sequence");

    // power-down stops everything and keeps STATUS clear
    write(CTRL, 8'h08);
    repeat (2) @(posedge ref_clk);
    if (bias_en !== 1'b0 || ldo_en !== 1'b0 || out_en !== 1'b0 || cal_en !== 1'b0 || pfd_en !== 1'b0
        || div_rst !== 1'b1)
      problems = {problems, " outputs still on after power-down;"};
    expect_read(STATUS, 8'h00);
    write(CTRL, 8'h09);
    repeat (2) @(posedge ref_clk);
    if (bias_en !== 1'b0) problems = {problems, " start left power-down;"};
    report("power_down");

    $finish;
  end

endmodule
