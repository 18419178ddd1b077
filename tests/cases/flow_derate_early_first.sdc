# Timing derates written by hand, early first, with the late one smaller
set_timing_derate -early 0.9500
set_timing_derate -late 1.0400
