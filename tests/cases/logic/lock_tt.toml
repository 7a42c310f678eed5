# Search and lock at every ratio from 8 to 16 with the tt table, windows of 64, 512 and 2048 cycles
kind = "lock"
corner = "tt"
ratios = [8, 9, 10, 11, 12, 13, 14, 15, 16]
count_shift = 6
