// Start-up and calibration sequencer.
// A start powers up the bias and then the LDO, both waits counted in reference
// cycles, and releases the dividers. Band search and gain trim then run with
// vtune held by the replica buffer (manual mode takes the register codes
// instead), and the loop is closed after vtune is parked at 0.8 V and the
// dividers are restarted. With autorecal, a loss of lock in automatic mode
// runs the calibration again from band search.
module gaurel_sequencer #(
  parameter int BIAS_WAIT = 204,
  parameter int LDO_WAIT = 510,
  parameter int PARK_WAIT = 128
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       manual,
  input  logic       autorecal,
  input  logic       power_down,
  input  logic [3:0] manual_band,
  input  logic [3:0] manual_icp,
  input  logic [3:0] search_band,
  input  logic [1:0] search_level,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic [2:0] search_code,
  input  logic [1:0] trim_level,
  input  logic [3:0] trim_icp,
  input  logic       trim_done,
  input  logic       trim_failed,
  input  logic [2:0] trim_code,
  input  logic       lost_event,
  output logic       search_start,
  output logic       trim_start,
  output logic       searching,
  output logic       trimming,
  output logic       closed,
  output logic       bias_en,
  output logic       ldo_en,
  output logic       out_en,
  output logic [3:0] band,
  output logic [3:0] icp,
  output logic       cal_en,
  output logic [1:0] cal_level,
  output logic       pfd_en,
  output logic       div_rst,
  output logic       done,
  output logic       failed,
  output logic [2:0] code,
  output logic       busy
);

  localparam logic [1:0] LEVEL_MID = 2'b01;

  typedef enum logic [3:0] {
    OFF, BIAS, LDO, SEARCH, TRIM, PARK, CLOSE, CLOSED, FAILED
  } state_t;

  state_t     state;
  state_t     next_state;
  logic [9:0] wait_count;
  logic       wait_over;
  logic       powered;
  logic       cal_next;
  logic       manual_codes;
  state_t     calibrate;

  assign powered   = (state != OFF) && (state != BIAS) && (state != LDO);

  // manual mode takes its codes from the registers and closes the loop at once
  always_comb begin
    if (manual) calibrate = CLOSE;
    else calibrate = SEARCH;
  end

  always_comb begin
    next_state = state;
    case (state)
      OFF:    if (start) next_state = BIAS;
      BIAS:   if (wait_over) next_state = LDO;
      LDO:    if (wait_over) next_state = calibrate;
      SEARCH: if (search_done && search_failed) next_state = FAILED;
              else if (search_done) next_state = TRIM;
      TRIM:   if (trim_done && trim_failed) next_state = FAILED;
              else if (trim_done) next_state = PARK;
      PARK:   if (wait_over) next_state = CLOSE;
      CLOSE:  next_state = CLOSED;
      CLOSED: if (lost_event && autorecal && !manual) next_state = SEARCH;
      default: ;
    endcase

    if (powered && start) next_state = calibrate;
    if (power_down) next_state = OFF;
  end

  // outputs are registered from the next state, so none of them glitches
  assign cal_next  = (next_state == SEARCH) || (next_state == TRIM) || (next_state == PARK)
                  || (next_state == FAILED) || (next_state == CLOSE && !manual);
  assign manual_codes = manual && (next_state != CLOSED) && (next_state != SEARCH) && (next_state != TRIM)
                     && (next_state != PARK);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= OFF;
      wait_count   <= '0;
      wait_over    <= 1'b0;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      bias_en      <= 1'b0;
      ldo_en       <= 1'b0;
      out_en       <= 1'b0;
      band         <= 4'd8;
      icp          <= 4'd8;
      cal_en       <= 1'b0;
      cal_level    <= LEVEL_MID;
      pfd_en       <= 1'b0;
      div_rst      <= 1'b1;
      failed       <= 1'b0;
      code         <= '0;
    end else begin
      state        <= next_state;
      search_start <= (next_state == SEARCH) && (state != SEARCH || start);
      trim_start   <= (next_state == TRIM) && (state != TRIM);

      // waits of N cycles, with their end flagged a cycle ahead
      if (next_state != state) begin
        wait_over <= 1'b0;
        case (next_state)
          BIAS:    wait_count <= 10'(BIAS_WAIT - 2);
          LDO:     wait_count <= 10'(LDO_WAIT - 2);
          PARK:    wait_count <= 10'(PARK_WAIT - 2);
          default: wait_count <= '0;
        endcase
      end else if (wait_count != '0) begin
        wait_count <= wait_count - 1'b1;
      end else begin
        wait_over <= 1'b1;
      end

      // power and dividers
      bias_en <= (next_state != OFF);
      ldo_en  <= (next_state != OFF) && (next_state != BIAS);
      out_en  <= (next_state != OFF) && (next_state != BIAS) && (next_state != LDO);
      div_rst <= (next_state == OFF) || (next_state == BIAS) || (next_state == LDO)
              || (next_state == CLOSE);

      // loop control
      cal_en <= cal_next;
      pfd_en <= (next_state == CLOSED);
      case (next_state)
        SEARCH:  cal_level <= search_level;
        TRIM:    cal_level <= trim_level;
        default: cal_level <= LEVEL_MID;
      endcase

      // codes: the band never moves while the loop is closed or a calibration runs
      if (manual_codes) begin
        band <= manual_band;
        icp  <= manual_icp;
      end else if (state == SEARCH || next_state == SEARCH) begin
        band <= search_band;
      end else if (state == TRIM && trim_done && !trim_failed) begin
        icp <= trim_icp;
      end

      // result
      if (next_state == FAILED && state != FAILED) begin
        failed <= 1'b1;
        code   <= (state == SEARCH) ? search_code : trim_code;
      end else if (next_state != FAILED) begin
        failed <= 1'b0;
        code   <= '0;
      end
    end
  end

  assign searching = (state == SEARCH);
  assign trimming  = (state == TRIM);
  assign closed    = (state == CLOSED);
  assign done      = (state == CLOSED);
  assign busy      = (state != OFF) && (state != CLOSED) && (state != FAILED);

endmodule
