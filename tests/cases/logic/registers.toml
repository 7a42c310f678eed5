# ICP and PUMP_K written apart, hold_icp and pump_off in the loop, a WINDOW write that shortens a running window
kind = "registers"
corner = "tt"
n = 13
icp = 9
constant = 1500
into_window = 150
search_limit = 12000
count_shift = 6
