// APB register block: CTRL, STATUS, BAND, ICP, GAIN and COUNT
module gaurel_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [7:0]  pwdata,
  output logic [7:0]  prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        start,
  output logic        manual,
  output logic        autorecal,
  output logic        power_down,
  output logic        half_chord,
  output logic [3:0]  manual_band,
  output logic [3:0]  manual_icp,
  input  logic        lock,
  input  logic        lost_event,
  input  logic        done,
  input  logic        failed,
  input  logic [2:0]  code,
  input  logic        busy,
  input  logic [3:0]  band,
  input  logic [3:0]  icp,
  input  logic [15:0] gain,
  input  logic [12:0] count
);

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_BAND   = 4'h2;
  localparam logic [3:0] ADDR_ICP    = 4'h3;
  localparam logic [3:0] ADDR_GAIN_L = 4'h4;
  localparam logic [3:0] ADDR_GAIN_H = 4'h5;
  localparam logic [3:0] ADDR_COUNT_L = 4'h6;
  localparam logic [3:0] ADDR_COUNT_H = 4'h7;

  logic lost;
  logic unused;
  logic write;
  logic unused_address;
  logic [7:0] read_value;
  logic [7:0] gain_low, gain_high, count_low, count_high;

  assign gain_low   = gain[7:0];
  assign gain_high  = gain[15:8];
  assign count_low  = count[7:0];
  assign count_high = {3'b000, count[12:8]};

  assign unused         = &{1'b0, pwdata[7:5]};
  assign pready         = 1'b1;
  assign unused_address = paddr[3];
  assign pslverr        = psel && penable && unused_address;
  assign write          = psel && penable && pwrite && !unused_address;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start       <= 1'b0;
      manual      <= 1'b0;
      autorecal   <= 1'b0;
      power_down  <= 1'b0;
      half_chord  <= 1'b0;
      manual_band <= 4'd8;
      manual_icp  <= 4'd8;
      lost        <= 1'b0;
    end else begin
      start <= 1'b0;

      if (write && paddr == ADDR_CTRL) begin
        start      <= pwdata[0];
        manual     <= pwdata[1];
        autorecal  <= pwdata[2];
        power_down <= pwdata[3];
        half_chord <= pwdata[4];
      end

      if (write && manual && paddr == ADDR_BAND) manual_band <= pwdata[3:0];
      if (write && manual && paddr == ADDR_ICP) manual_icp <= pwdata[3:0];

      // a new loss wins over a clear in the same cycle
      if (lost_event) lost <= 1'b1;
      else if (write && paddr == ADDR_STATUS && pwdata[1]) lost <= 1'b0;
    end
  end

  always_comb begin
    case (paddr)
      ADDR_CTRL:    read_value = {3'b000, half_chord, power_down, autorecal, manual, 1'b0};
      ADDR_STATUS:  read_value = {busy, code, failed, done, lost, lock};
      ADDR_BAND:    read_value = {4'h0, band};
      ADDR_ICP:     read_value = {4'h0, icp};
      ADDR_GAIN_L:  read_value = gain_low;
      ADDR_GAIN_H:  read_value = gain_high;
      ADDR_COUNT_L: read_value = count_low;
      ADDR_COUNT_H: read_value = count_high;
      default:      read_value = 8'h00;
    endcase
  end

  assign prdata = psel ? read_value : 8'h00;

endmodule
