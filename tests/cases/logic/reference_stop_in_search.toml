# Reference stopped for 100 cycles in the middle of the search at N = 14: flagged, search from its start
kind = "reference_stop_search"
corner = "tt"
n = 14
into_search = 3000
cycles = 100
count_shift = 6
