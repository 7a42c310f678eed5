title = "MOS capacitor pair, the unit of the varactor and the banks"
template = "fins=1"

ports = [
    ("outp", "inout"),
    ("outn", "inout"),
    ("plate", "in"),
    ("vdd", "supply"),
    ("vss", "supply"),
]

devices = [
    ("N1 plate outp plate plate nmos_lvt l=42n nfin={fins}",
     "MOS capacitor on outp: plate low gives the inverted (on) capacitance, plate high leaves overlap only; twice minimum length raises the on/off ratio"),
    ("N2 plate outn plate plate nmos_lvt l=42n nfin={fins}",
     "MOS capacitor on outn, as N1"),
]
