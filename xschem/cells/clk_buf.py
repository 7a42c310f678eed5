title = "Serializer clock buffer"

ports = [
    ("in", "in"),
    ("out", "out"),
    ("vdd", "supply"),
    ("vss", "supply"),
]

wires = ["mid", "out"]

devices = [
    ("NP1 mid in vdd vdd pmos_slvt l=21n nfin=6",
     "slvt for the ss edge, fanout near 3 into the second stage"),
    ("NN1 mid in vss vss nmos_slvt l=21n nfin=4",
     "as NP1"),
    ("NP2 out mid vdd vdd pmos_slvt l=21n nfin=16",
     "16 fins, the rise stays near 40 ps at ss into the 31 fF load"),
    ("NN2 out mid vss vss nmos_slvt l=21n nfin=12",
     "fewer N fins, N is the stronger device here"),
]
