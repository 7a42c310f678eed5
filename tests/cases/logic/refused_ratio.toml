# Ratios outside 8 to 16 written while locked at N = 12
kind = "refused_ratio"
corner = "tt"
n = 12
refused = [17, 7, 0, 31]
count_shift = 6
