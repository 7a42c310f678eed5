# Tracking entry with the 4.8 GHz band held, then N = 12, which that band cannot reach: lol by the time-out
kind = "held_band_unreachable"
corner = "tt"
n = 16
new_n = 12
icp = 7
count_shift = 6
