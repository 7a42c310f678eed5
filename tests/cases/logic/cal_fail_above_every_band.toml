# Target above every band: cal_fail with the pump off until start or a valid new ratio
kind = "cal_fail"
corner = "tt"
n = 16
top_fraction = 0.97
hold_cycles = 2000
new_n = 12
count_shift = 6
