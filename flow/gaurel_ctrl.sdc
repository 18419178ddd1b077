# gaurel_ctrl timing

source /opt/signoff/sdc.tcl

# REF at the fastest reference, fcnt faster than its fastest band at ff_cold (2.94 ns)
set ref_period [expr {1000.0 / 102.0}]
set fcnt_period 2.5

create_clock -name REF -period $ref_period [get_ports ref_clk]
create_clock -name fcnt -period $fcnt_period [get_ports fcnt]

# REF duty of 45 to 55%
# The falling edge can sit 5% of the period either side of the middle. Only
# paths between the two edges see that, so it is given to them as uncertainty
# (the synchronisers sample on the falling edge).
set duty_shift [expr {0.05 * $ref_period}]
set_clock_uncertainty $duty_shift -rise_from [get_clocks REF] -fall_to [get_clocks REF]
set_clock_uncertainty $duty_shift -fall_from [get_clocks REF] -rise_to [get_clocks REF]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# APB and analog controls on REF
# The budgets count from the mean clock arrival at the registers, so they are
# set again once the tree is built.
set ref_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set ref_outputs [get_ports {prdata[*] pready pslverr bias_en ldo_en out_en band[*] icp[*] cal_en cal_level[*] \
    pfd_en div_rst lock}]
set outside [at_mean_arrival REF]
set_input_delay {*}$outside -max [expr {0.3 * $ref_period}] $ref_inputs
set_input_delay {*}$outside -min 0 $ref_inputs
set_output_delay {*}$outside -max [expr {0.3 * $ref_period}] $ref_outputs
set_output_delay {*}$outside -min 0 $ref_outputs

# Gray buses into the REF synchronisers
# OpenSTA has no bus skew check, so a delay window bounds the skew instead.
# Every bit of both buses must reach its first synchroniser stage between 0.1
# and 1.35 ns after its own fcnt edge, less the capture setup and hold, which
# bounds their spread to about 1.1 ns at either corner. A change on one counter
# is followed by one on the other half an fcnt period later (1.25 ns at 2.5 ns).
# In lock a sample can fall within Tref/12 (0.82 ns) of a change, and with this
# spread it still finds at most one bit in flight, which the Gray code turns
# into one count of error at most.
set_max_delay 1.35 -ignore_clock_latency -from [get_clocks fcnt] -to [get_clocks REF]
set_min_delay 0.1 -ignore_clock_latency -from [get_clocks fcnt] -to [get_clocks REF]

# Asynchronous reset
# rst_n reaches the REF registers only through the reset synchroniser, and the
# fcnt counters directly. The sequencer holds div_rst while rst_n is low, so
# fcnt is still when rst_n is released.
set_false_path -from [get_ports rst_n]
