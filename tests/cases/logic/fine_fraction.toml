# FINE_FRAC with the table's 4.8 GHz code, at the entry and under hold_fine
kind = "fine_fraction"
corner = "tt"
n = 16
icp = 7
track_shift = 8
cycles = 1024
