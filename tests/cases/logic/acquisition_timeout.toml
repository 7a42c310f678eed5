# DCO held 10 % low after every search with auto_recal: each time-out is a loss, three retries, then cal_fail
kind = "acquisition_timeout"
corner = "tt"
n = 12
held_fraction = 0.1
cycles = 100000
count_shift = 6
