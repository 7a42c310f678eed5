# hold_band with the table's 4.8 GHz codes loaded, then loss of lock leaves through a search
kind = "tracking_entry"
corner = "tt"
n = 16
icp = 7
codes_per_unit = 0
step_fraction = 0.06
count_shift = 6
