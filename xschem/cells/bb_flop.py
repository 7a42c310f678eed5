title = "Sampling flop, up taken on the rise of dn"

ports = [
    ("up", "in"),
    ("dn", "in"),
    ("early", "out"),
    ("vdd", "supply"),
    ("vss", "supply"),
]

wires = ["sample_mid", "sample", "eval", "eval_mid", "store", "store_mid", "early"]

devices = [
    ("Nsample_pd sample_mid up vdd vdd pmos_lvt l=21n nfin=1",
     "first stage is transparent while dn is low"),
    ("Nsample_pc sample dn sample_mid vdd pmos_lvt l=21n nfin=1",
     "one fin, sample only needs to rise before dn"),
    ("Nsample_n sample up vss vss nmos_lvt l=21n nfin=1",
     "one fin, up is long compared with its delay"),
    ("Neval_p eval dn vdd vdd pmos_lvt l=21n nfin=1",
     "precharge, evaluates on the rise of dn"),
    ("Neval_ns eval sample eval_mid vss nmos_lvt l=21n nfin=2",
     "two fins so the late case resolves before up rises"),
    ("Neval_nc eval_mid dn vss vss nmos_lvt l=21n nfin=2",
     "two fins, as its pair"),
    ("Nstore_p store eval vdd vdd pmos_lvt l=21n nfin=2",
     "output stage, must overpower the keeper"),
    ("Nstore_nc store dn store_mid vss nmos_lvt l=21n nfin=2",
     "two fins against the keeper"),
    ("Nstore_ne store_mid eval vss vss nmos_lvt l=21n nfin=2",
     "two fins against the keeper"),
    ("Noutp early store vdd vdd pmos_lvt l=21n nfin=2",
     "restores the sense, early high when up was high"),
    ("Noutn early store vss vss nmos_lvt l=21n nfin=2",
     "two fins into the logic input"),
    ("Nkeep_p store early vdd vdd pmos_lvt l=42n nfin=1",
     "weak keeper, because store floats for most of the reference period"),
    ("Nkeep_n store early vss vss nmos_lvt l=42n nfin=1",
     "weak keeper, one fin at twice minimum length"),
]
