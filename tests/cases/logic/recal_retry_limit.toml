# Loss of lock by a frequency step after each lock with auto_recal: three recalibrations, then cal_fail
kind = "recal"
corner = "tt"
n = 12
step_fraction = 0.06
count_shift = 6
