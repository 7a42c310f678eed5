# bias_fast after the tracking entry, a restart in lock and a short search
kind = "bias_timer"
corner = "tt"
n = 16
icp = 7
count_shift = 4
