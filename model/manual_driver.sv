// Stand-in for gaurel_ctrl in manual mode only: start-up waits, then the loop closed on the written band and code
`timescale 1ps / 1fs

module manual_driver #(
  parameter int BIAS_WAIT = 204,
  parameter int LDO_WAIT = 510
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fcnt,
  input  logic       psel, penable, pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready, pslverr,
  output logic       bias_en, ldo_en, out_en,
  output logic [3:0] band,
  output logic [3:0] icp,
  output logic       cal_en,
  output logic [1:0] cal_level,
  output logic       pfd_en,
  output logic       div_rst,
  output logic       lock
);
  typedef enum logic [2:0] {IDLE, BIAS, LDO, RELEASE, CLOSED} state_t;

  state_t state;
  logic [11:0] wait_count;
  logic manual;

  assign pready = 1'b1;
  assign pslverr = 1'b0;
  assign cal_en = 1'b0;
  assign cal_level = 2'b01;
  assign lock = 1'b0;
  assign out_en = state == RELEASE || state == CLOSED;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      wait_count <= '0;
      manual <= 1'b0;
      band <= '0;
      icp <= '0;
      bias_en <= 1'b0;
      ldo_en <= 1'b0;
      pfd_en <= 1'b0;
      div_rst <= 1'b1;
      prdata <= '0;
    end else begin
      if (psel && penable && pwrite) begin
        case (paddr)
          4'h0: manual <= pwdata[1];
          4'h2: band <= pwdata[3:0];
          4'h3: icp <= pwdata[3:0];
          default: ;
        endcase
      end
      if (psel && !penable && !pwrite) begin
        case (paddr)
          4'h2: prdata <= {4'h0, band};
          4'h3: prdata <= {4'h0, icp};
          default: prdata <= '0;
        endcase
      end

      wait_count <= wait_count + 1'b1;
      case (state)
        IDLE: if (psel && penable && pwrite && paddr == 4'h0 && pwdata[0] && pwdata[1]) begin
          state <= BIAS;
          bias_en <= 1'b1;
          wait_count <= '0;
        end
        BIAS: if (wait_count == 12'(BIAS_WAIT)) begin
          state <= LDO;
          ldo_en <= 1'b1;
          wait_count <= '0;
        end
        LDO: if (wait_count == 12'(LDO_WAIT)) begin
          state <= RELEASE;
          div_rst <= 1'b0;
        end
        RELEASE: begin
          state <= CLOSED;
          pfd_en <= 1'b1;
        end
        default: ;
      endcase
    end
  end

endmodule
