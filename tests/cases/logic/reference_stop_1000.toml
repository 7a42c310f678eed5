# Reference stopped for 1000 cycles in lock at N = 16: flagged, pump held, relock from the held codes
kind = "reference_stop"
corner = "tt"
n = 16
cycles = 1000
flag_cycles = 8
first_error_ps = 300
count_shift = 6
