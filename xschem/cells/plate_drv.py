title = "Back-plate driver of a bank"
template = "fins=1"

ports = [
    ("in", "in"),
    ("out", "out"),
    ("vdd", "supply"),
    ("vss", "supply"),
]

wires = ["mid", "out"]

devices = [
    ("N1 mid in vss vss nmos_lvt l=21n nfin={fins}",
     "first inverter scales with fins too, so every driver has the same delay"),
    ("N2 mid in vdd vdd pmos_lvt l=21n nfin={fins}",
     "first inverter pull-up"),
    ("N3 out mid vss vss nmos_lvt l=21n nfin={fins}",
     "output stage, one fin for every three plate fins so every plate has the same RC"),
    ("N4 out mid vdd vdd pmos_lvt l=21n nfin={fins}",
     "output pull-up, as N3"),
]
