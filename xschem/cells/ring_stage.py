title = "CML ring stage with symmetric load"

ports = [
    ("inp", "in"),
    ("inn", "in"),
    ("outp", "out"),
    ("outn", "out"),
    ("vbn", "in"),
    ("vbp", "in"),
    ("vdd", "supply"),
    ("vss", "supply"),
]

wires = ["outp", "outn", "tail"]

devices = [
    ("N1 tail vbn vss vss nmos_lvt l=42n nfin=128",
     "tail, 128 fins at twice minimum length for output resistance and low flicker, about 0.45 mA at tt in range 0"),
    ("N2 outp inp tail vss nmos_lvt l=21n nfin=128",
     "pair, 128 fins: wide enough to run near weak inversion, for gain over the load when hot and tail headroom at ss"),
    ("N3 outn inn tail vss nmos_lvt l=21n nfin=128",
     "pair, matched to N2"),
    ("N4 outp outp vdd vdd pmos_slvt l=21n nfin=128",
     "diode part of the symmetric load, half the size of N5 to keep the stage gain above 1.3 when hot"),
    ("N5 outp vbp vdd vdd pmos_slvt l=21n nfin=256",
     "bias part of the load, slvt so the full tail current drops about 180 mV; the low level sits at vbp"),
    ("N6 outn outn vdd vdd pmos_slvt l=21n nfin=128",
     "diode half, as N4"),
    ("N7 outn vbp vdd vdd pmos_slvt l=21n nfin=256",
     "bias half, as N5"),
    ("C1 outp vss '18f*cscale'",
     "fixed metal capacitor, sets the coarse bank to about 2.2:1 and pulls the bands down to the output range"),
    ("C2 outn vss '18f*cscale'",
     "as C1"),
]
