# Search and lock with auto_recal at N = 8 and 16 on the ss table, the ring stepping at the bias filter's handover
kind = "handover"
corner = "ss"
ratios = [8, 16]
count_shift = 6
lock_cycles = 900
hold_cycles = 3000
