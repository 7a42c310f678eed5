# Plant held 10 % below and then above the target: the fine code walks to each rail without a jump or wrap
kind = "rail"
corner = "tt"
n = 16
held_fraction = 0.1
directions = ["up", "down"]
cycles = 5000
acq_shift = 1
count_shift = 6
