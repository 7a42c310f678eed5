# Search and lock at every ratio from 8 to 16 on the tt table with every band cut to overlap its neighbours by 20 %
kind = "lock"
corner = "tt"
overlap = 0.2
ratios = [8, 9, 10, 11, 12, 13, 14, 15, 16]
count_shift = 6
