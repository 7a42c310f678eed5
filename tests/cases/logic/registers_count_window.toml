# As registers, with the WINDOW write shortening the count window alone and the lock window left at 64
kind = "registers"
corner = "tt"
n = 13
icp = 9
constant = 1500
into_window = 150
search_limit = 12000
count_shift = 6
window_write = 0x64
