# Search and lock at N = 16 with the typical table and the reset windows of 256, 2048 and 8192 cycles
kind = "lock"
corner = "tt"
ratios = [16]
