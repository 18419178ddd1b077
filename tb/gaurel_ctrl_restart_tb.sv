// Restart testbench of gaurel_ctrl: a start while locked, at each cycle around a lock window's end
`timescale 1ps / 1fs

module gaurel_ctrl_restart_tb;

  localparam logic [3:0] CTRL = 4'h0;
  localparam real PERIOD_PS = 10000.0;
  localparam int FIRST_OFFSET = 248;
  localparam int OFFSETS = 16;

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

  always #(PERIOD_PS / 2) ref_clk = ~ref_clk;

  // Tank: bands 22 MHz apart from 2.62 GHz at 0.8 V, and exactly 24 x fref once the loop is closed. Its
  // 56.2 MHz/V gives a gain count of 115, between the code thresholds at 112.1 and 116.5, so the trim always
  // ends alike.
  function automatic real tank_hz();
    real vtune;
    if (pfd_en === 1'b1 && cal_en === 1'b0) return 24.0e12 / PERIOD_PS;
    vtune = (cal_level == 2'b00) ? 0.4 : (cal_level == 2'b10) ? 1.2 : 0.8;
    return 2.62e9 - 22.0e6 * band - 56.2e6 * (vtune - 0.8);
  endfunction

  initial forever begin
    if (div_rst !== 1'b0) begin
      fcnt = 1'b0;
      #(PERIOD_PS);
    end else begin
      #(4.0e12 / tank_hz()) fcnt = ~fcnt;
    end
  end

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

  initial begin
    int cycles [OFFSETS];
    int bands [OFFSETS];
    int codes [OFFSETS];
    problems = "";

    #(PERIOD_PS) rst_n = 1'b0;
    #(3 * PERIOD_PS) rst_n = 1'b1;
    apb_write(CTRL, 8'h01);
    wait (lock === 1'b1);

    for (int offset = 0; offset < OFFSETS; offset++) begin
      @(posedge dut.count_valid);
      repeat (FIRST_OFFSET + offset) @(posedge ref_clk);
      apb_write(CTRL, 8'h01);
      cycles[offset] = 0;
      while (pfd_en !== 1'b0) @(posedge ref_clk);
      while (pfd_en !== 1'b1) begin
        @(posedge ref_clk);
        cycles[offset]++;
      end
      bands[offset] = band;
      codes[offset] = icp;
      wait (lock === 1'b1);
    end

    for (int offset = 1; offset < OFFSETS; offset++)
      if (cycles[offset] != cycles[0] || bands[offset] != bands[0] || codes[offset] != codes[0])
        problems = {problems, $sformatf(" restart %0d cycles after a window: %0d cycles, band %0d, icp %0d;",
                                        FIRST_OFFSET + offset, cycles[offset], bands[offset], codes[offset])};
    if (bands[0] != 10 || codes[0] != 10)
      problems = {problems, $sformatf(" band %0d and icp %0d, expected 10 and 10;", bands[0], codes[0])};
    if (problems.len() == 0) $display("case same_calibration pass");
    else $display("case same_calibration FAIL:%s", problems);
    $display("restart to loop closed: %0d cycles", cycles[0]);
    $finish;
  end

endmodule
