# ICP and PUMP_K written apart, hold_icp and pump_off in the loop, a WINDOW write that shortens a running window
kind = "registers"
miss = "the WINDOW write also sets 8-cycle lock windows, and the bang-bang limit cycle of the tracking loop runs 6 to 14 signs of one kind, so two balanced 8-cycle windows in a row come by chance; after the shortened search the loop holds fine 56 to 57 but the lock detector never declares lock within 3000 cycles"
corner = "tt"
n = 13
icp = 9
constant = 1500
into_window = 150
search_limit = 12000
count_shift = 6
