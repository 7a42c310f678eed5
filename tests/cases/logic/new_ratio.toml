# A valid new ratio while locked at N = 10 restarts the search and locks at N = 15
kind = "new_ratio"
corner = "tt"
n = 10
new_n = 15
count_shift = 6
