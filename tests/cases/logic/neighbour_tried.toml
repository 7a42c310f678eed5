# Chosen band narrowed to a third of its fine span about fine 64, so its neighbour must be taken
kind = "neighbour"
corner = "tt"
n = 13
narrowed = 1
span_share = 0.333
expect = "lock"
count_shift = 6
