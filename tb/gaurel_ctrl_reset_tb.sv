// Reset test of gaurel_ctrl: every output must be known once reset is released
`timescale 1ns / 1ps

module gaurel_ctrl_reset_tb;

  localparam real REF_HALF_PERIOD_NS = 5.0;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       fcnt = 1'bx;
  logic       psel = 1'bx;
  logic       penable = 1'bx;
  logic       pwrite = 1'bx;
  logic [3:0] paddr = 'x;
  logic [7:0] pwdata = 'x;

  logic [7:0] prdata;
  logic       pready, pslverr;
  logic       bias_en, ldo_en, out_en;
  logic [3:0] band, icp;
  logic       cal_en;
  logic [1:0] cal_level;
  logic       pfd_en, div_rst, lock;

  int unknown_outputs;

  gaurel_ctrl dut (.*);

  always #(REF_HALF_PERIOD_NS) ref_clk = ~ref_clk;

  function automatic int unknown(input logic [7:0] value);
    return $isunknown(value) ? 1 : 0;
  endfunction

  task automatic check_outputs(input string moment);
    int found;
    found = unknown(prdata) + unknown(8'(pready)) + unknown(8'(pslverr))
          + unknown(8'(bias_en)) + unknown(8'(ldo_en)) + unknown(8'(out_en))
          + unknown(8'(band)) + unknown(8'(icp)) + unknown(8'(cal_en))
          + unknown(8'(cal_level)) + unknown(8'(pfd_en)) + unknown(8'(div_rst))
          + unknown(8'(lock));
    if (found != 0) $display("%0d unknown outputs %s", found, moment);
    if (found > unknown_outputs) unknown_outputs = found;
  endtask

  initial begin
    unknown_outputs = 0;

    // reset asserted with the bus and fcnt unknown
    #(3 * REF_HALF_PERIOD_NS) rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);

    // bus idle and dividers stopped before release, as after power-up
    psel    = 1'b0;
    penable = 1'b0;
    fcnt    = 1'b0;
    repeat (2) @(posedge ref_clk);
    #1 rst_n = 1'b1;

    check_outputs("at release");
    repeat (4) @(posedge ref_clk);
    check_outputs("4 cycles after release");
    repeat (64) @(posedge ref_clk);
    check_outputs("68 cycles after release");

    $display("unknown_outputs_after_reset = %0d", unknown_outputs);
    if (unknown_outputs != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
