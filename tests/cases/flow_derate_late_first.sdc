# Timing derates written by hand, late first, with the early one smaller
set_timing_derate -late 1.0500
set_timing_derate -early 0.9600
