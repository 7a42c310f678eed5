# Chosen band and its neighbour narrowed to a tenth of their fine span: cal_fail
kind = "neighbour"
corner = "tt"
n = 13
narrowed = 2
span_share = 0.1
expect = "cal_fail"
count_shift = 6
