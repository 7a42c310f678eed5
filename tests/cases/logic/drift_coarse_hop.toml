# Slow upward drift of the DCO in lock at a quarter of the tracking slew, through one coarse hop down
kind = "drift"
corner = "tt"
n = 16
track_shift = 6
drift_hz_per_cycle = 16e3
cycles = 30000
hops = 1
count_shift = 6
