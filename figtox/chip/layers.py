# the EdgeSeal ring and the rings under it that share both its edges
WIDE = ("EdgeSeal", "Activ", "pSD", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# the contact and via rings, each with its width rule
CUTS = {
    "Cont": "Seal.c",
    "Via1": "Seal.c1",
    "Via2": "Seal.c1",
    "Via3": "Seal.c1",
    "Via4": "Seal.c1",
    "TopVia1": "Seal.c2",
    "TopVia2": "Seal.c3",
}

RINGS = WIDE + tuple(CUTS) + ("Passiv",)
