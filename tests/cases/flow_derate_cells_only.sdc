# Timing derates written by hand on cell delays alone, so nets have none
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -late -cell_delay 1.0500
