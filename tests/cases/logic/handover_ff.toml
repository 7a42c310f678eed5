# Search and lock with auto_recal at N = 8 and 16 on the ff table, the ring stepping at the bias filter's handover
kind = "handover"
corner = "ff"
ratios = [8, 16]
count_shift = 6
lock_cycles = 900
hold_cycles = 3000
