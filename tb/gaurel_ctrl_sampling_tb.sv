// Sampling testbench of gaurel_ctrl: fcnt edges across REF's falling edge, and a small frequency error
`timescale 1ps / 1fs

module gaurel_ctrl_sampling_tb;

  localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1;
  localparam real PERIOD_PS = 10000.0;
  localparam real HALF_FCNT_PS = PERIOD_PS / 6.0;
  localparam int SWEEP_STEPS = 21;
  localparam real SWEEP_STEP_PS = 4.0;
  localparam int WINDOWS_A_STEP = 6;
  localparam int JITTER_PS = 4;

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

  real duty = 0.5;
  real phase_ps = 0.0;
  int  extra_every = 0;
  int  seed = 17;
  int  cycle = 0;
  int  losses = 0;
  int  off_windows = 0;
  string problems;

  gaurel_ctrl dut (.*);

  // REF at the case's duty
  initial begin
    #(PERIOD_PS);
    forever begin
      ref_clk = 1'b1;
      #(duty * PERIOD_PS);
      ref_clk = 1'b0;
      #((1.0 - duty) * PERIOD_PS);
    end
  end

  // Six fcnt edges a REF cycle at the swept phase with a few ps of jitter; with extra_every set, every such cycle
  // gets two more edges, a frequency error that the lock detection must see.
  always @(posedge ref_clk) begin
    cycle++;
    if (div_rst === 1'b0) begin
      fork
        begin
          int edges;
          real step, last, next;
          edges = (extra_every > 0 && cycle % extra_every == 0) ? 8 : 6;
          step = PERIOD_PS / edges;
          last = 0.0;
          for (int k = 0; k < edges; k++) begin
            next = phase_ps * 6.0 / edges + k * step + $dist_normal(seed, 0, JITTER_PS * 1000) / 1000.0;
            if (next < last) next = last;
            #(next - last) fcnt = ~fcnt;
            last = next;
          end
        end
      join_none
    end
  end

  // every change of a Gray bus that crosses to REF must flip exactly one bit
  logic [3:0] rising_last = '0, falling_last = '0;
  int         multi_bit_changes = 0;
  int         gray_changes = 0;

  function automatic bit one_bit(input logic [3:0] change);
    return change != 4'd0 && (change & (change - 4'd1)) == 4'd0;
  endfunction

  always @(dut.rising_gray) begin
    if (rst_n === 1'b1) begin
      gray_changes++;
      if (!one_bit(dut.rising_gray ^ rising_last)) multi_bit_changes++;
    end
    rising_last = dut.rising_gray;
  end

  always @(dut.falling_gray) begin
    if (rst_n === 1'b1) begin
      gray_changes++;
      if (!one_bit(dut.falling_gray ^ falling_last)) multi_bit_changes++;
    end
    falling_last = dut.falling_gray;
  end

  always @(negedge lock) if (pfd_en) losses++;
  always @(posedge dut.count_valid) if (dut.closed && dut.count != 13'd1536) off_windows++;

  task automatic apb(input logic write, input logic [3:0] address, input logic [7:0] data, output logic [7:0] read);
    @(posedge ref_clk);
    psel <= 1'b1;
    pwrite <= write;
    paddr <= address;
    pwdata <= data;
    @(posedge ref_clk);
    penable <= 1'b1;
    @(negedge ref_clk);
    read = prdata;
    @(posedge ref_clk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  task automatic windows(input int count);
    repeat (count * 256) @(posedge ref_clk);
  endtask

  task automatic report(input string name);
    if (problems.len() == 0) $display("case %s pass", name);
    else $display("case %s FAIL:%s", name, problems);
    problems = "";
  endtask

  // Start in manual mode and sweep the phase over +/-40 ps around the point where an fcnt edge meets REF's fall.
  task automatic sweep(input real case_duty);
    logic [7:0] value;
    real crossing;
    duty = case_duty;
    crossing = case_duty * PERIOD_PS - $floor(case_duty * PERIOD_PS / HALF_FCNT_PS) * HALF_FCNT_PS;
    phase_ps = crossing - SWEEP_STEP_PS * (SWEEP_STEPS - 1) / 2;
    rst_n = 1'b0;
    #(3 * PERIOD_PS) rst_n = 1'b1;
    apb(1'b1, CTRL, 8'h02, value);
    apb(1'b1, CTRL, 8'h03, value);
    wait (pfd_en === 1'b1);
    windows(6);
    if (lock !== 1'b1) problems = {problems, " no lock after six windows;"};
    losses = 0;
    off_windows = 0;
    for (int step = 0; step < SWEEP_STEPS; step++) begin
      windows(WINDOWS_A_STEP);
      phase_ps += SWEEP_STEP_PS;
    end
    apb(1'b0, STATUS, 8'h00, value);
    if (losses != 0 || value[1] !== 1'b0 || lock !== 1'b1)
      problems = {problems, $sformatf(" %0d losses of lock, STATUS 0x%02h;", losses, value)};
    if (off_windows == 0) problems = {problems, " no window was off by a count, so the edge was never crossed;"};
    $display("duty %.2f: %0d of %0d windows off by a count", case_duty, off_windows, SWEEP_STEPS * WINDOWS_A_STEP);
  endtask

  initial begin
    logic [7:0] value;
    problems = "";

    sweep(0.45);
    report("duty_45_sweep");
    sweep(0.55);
    report("duty_55_sweep");

    // a count gained every other window meets the one-count rule in every window but drifts
    phase_ps = 300.0;
    windows(6);
    extra_every = 512;
    windows(12);
    if (lock !== 1'b0 || losses == 0) problems = {problems, " drift of one count in two windows not seen;"};
    apb(1'b0, STATUS, 8'h00, value);
    if (value[1:0] !== 2'b10) problems = {problems, $sformatf(" STATUS 0x%02h, expected lost set;", value)};

    // lost is sticky until a 1 is written, and lock comes back once the drift stops
    extra_every = 0;
    windows(8);
    apb(1'b1, STATUS, 8'h00, value);
    apb(1'b0, STATUS, 8'h00, value);
    if (value[1:0] !== 2'b11) problems = {problems, $sformatf(" STATUS 0x%02h after relock, expected 0x_3;", value)};
    apb(1'b1, STATUS, 8'h02, value);
    apb(1'b0, STATUS, 8'h00, value);
    if (value[1:0] !== 2'b01) problems = {problems, $sformatf(" STATUS 0x%02h after clearing lost;", value)};
    report("drift_lost_and_cleared");

    if (gray_changes == 0 || multi_bit_changes != 0)
      problems = {problems, $sformatf(" %0d of %0d Gray bus changes flipped more than one bit;", multi_bit_changes,
                                      gray_changes)};
    report("gray_single_bit");

    $finish;
  end

endmodule
