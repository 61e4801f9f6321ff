# ==============================================================================
# pdk/rules.py  Layout rule values used by the generators
# ==============================================================================
# Values in um (areas in um2) from the SG13G2 Layout Rules, Rev. 0.4, under the
# rule names of that document.

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    value: float
    text:  str


RULES = {
    # grid
    "Grid":    Rule(0.005,  "drawing grid"),

    # NWell and nBuLay
    "NW.a":    Rule(0.62,   "min. NWell width"),
    "NW.b1":   Rule(1.80,   "min. PWell width between NWell regions of different net"),
    "NW.c1":   Rule(0.62,   "min. NWell enclosure of P+Activ inside ThickGateOx"),
    "NW.d1":   Rule(0.62,   "min. NWell space to N+Activ inside ThickGateOx"),
    "NW.e":    Rule(0.24,   "min. NWell enclosure of NWell tie in N+Activ"),
    "NW.f":    Rule(0.24,   "min. NWell space to substrate tie in P+Activ"),
    "NBL.a":   Rule(1.00,   "min. nBuLay width"),
    "NBL.d":   Rule(2.20,   "min. PWell width between nBuLay and NWell of different net"),
    "NBL.f":   Rule(0.50,   "min. nBuLay space to unrelated P+Activ"),

    # isolated nmos
    "nmosi.d": Rule(0.62,   "min. NWell AND nBuLay width of the unbroken ring round isolated p-well Activ"),

    # Activ
    "Act.a":   Rule(0.15,   "min. Activ width"),
    "Act.b":   Rule(0.21,   "min. Activ space or notch"),

    # ThickGateOx
    "TGO.a":   Rule(0.27,   "min. ThickGateOx extension over Activ"),
    "TGO.b":   Rule(0.27,   "min. ThickGateOx space to Activ"),
    "TGO.c":   Rule(0.34,   "min. ThickGateOx extension over GatPoly over Activ"),
    "TGO.f":   Rule(0.86,   "min. ThickGateOx width"),

    # GatPoly
    "Gat.a3":  Rule(0.45,   "min. GatPoly width for the channel length of a 3.3 V NFET"),
    "Gat.a4":  Rule(0.40,   "min. GatPoly width for the channel length of a 3.3 V PFET"),
    "Gat.b":   Rule(0.18,   "min. GatPoly space or notch"),
    "Gat.c":   Rule(0.18,   "min. GatPoly extension over Activ (endcap)"),
    "Gat.d":   Rule(0.07,   "min. GatPoly space to Activ"),

    # pSD
    "pSD.c":   Rule(0.18,   "min. pSD enclosure of P+Activ in NWell"),
    "pSD.c1":  Rule(0.03,   "min. pSD enclosure of P+Activ in PWell"),
    "pSD.d":   Rule(0.18,   "min. pSD space to N+Activ in PWell"),
    "pSD.i1":  Rule(0.40,   "min. pSD enclosure of thick-oxide PFET gate along the gate"),

    # Cont
    "Cnt.a":   Rule(0.16,   "min. and max. Cont width"),
    "Cnt.b":   Rule(0.18,   "min. Cont space"),
    "Cnt.c":   Rule(0.07,   "min. Activ enclosure of Cont"),
    "Cnt.d":   Rule(0.07,   "min. GatPoly enclosure of Cont"),
    "Cnt.e":   Rule(0.14,   "min. Cont on GatPoly space to Activ"),
    "Cnt.f":   Rule(0.11,   "min. Cont on Activ space to GatPoly"),

    # Metal1 and Via1
    "M1.a":    Rule(0.16,   "min. Metal1 width"),
    "M1.b":    Rule(0.18,   "min. Metal1 space or notch"),
    "M1.c1":   Rule(0.05,   "min. Metal1 endcap enclosure of Cont"),
    "M1.e":    Rule(0.22,   "min. Metal1 space where one line is wider than 0.3 and runs over 1.0"),
    "V1.a":    Rule(0.19,   "min. and max. Via1 width"),
    "V1.b":    Rule(0.22,   "min. Via1 space"),
    "V1.c":    Rule(0.01,   "min. Metal1 enclosure of Via1"),
    "V1.c1":   Rule(0.05,   "min. Metal1 endcap enclosure of Via1"),

    # latch-up
    "LU.a":    Rule(20.0,   "max. distance from P+Activ in NWell to an NWell tie"),
    "LU.b":    Rule(20.0,   "max. distance from N+Activ in PWell to a PWell tie"),

    # Metal(n), n = 2 to 5
    "Mn.a":    Rule(0.20,   "min. Metal(n) width"),
    "Mn.b":    Rule(0.21,   "min. Metal(n) space or notch"),
    "Mn.c":    Rule(0.005,  "min. Metal(n) enclosure of Via(n-1)"),
    "Mn.c1":   Rule(0.05,   "min. Metal(n) endcap enclosure of Via(n-1)"),
    "Mn.d":    Rule(0.144,  "min. Metal(n) area"),
    "Mn.e":    Rule(0.24,   "min. space where one line is wider than 0.39 and runs over 1.0"),
    "Mn.f":    Rule(0.60,   "min. space where one line is wider than 10.0 and runs over 10.0"),

    # Via(n), n = 2 to 4
    "Vn.a":    Rule(0.19,   "min. and max. Via(n) width"),
    "Vn.b":    Rule(0.22,   "min. Via(n) space"),
    "Vn.b1":   Rule(0.29,   "min. Via(n) space in an array over 3 by 3"),
    "Vn.c":    Rule(0.005,  "min. Metal(n) enclosure of Via(n)"),
    "Vn.c1":   Rule(0.05,   "min. Metal(n) endcap enclosure of Via(n)"),

    # TopVia1
    "TV1.a":   Rule(0.42,   "min. and max. TopVia1 width"),
    "TV1.b":   Rule(0.42,   "min. TopVia1 space"),
    "TV1.c":   Rule(0.10,   "min. Metal5 enclosure of TopVia1"),
    "TV1.d":   Rule(0.42,   "min. TopMetal1 enclosure of TopVia1"),

    # TopMetal1
    "TM1.a":   Rule(1.64,   "min. TopMetal1 width"),
    "TM1.b":   Rule(1.64,   "min. TopMetal1 space or notch"),

    # MIM
    "MIM.a":   Rule(1.14,   "min. MIM width"),
    "MIM.b":   Rule(0.60,   "min. MIM space"),
    "MIM.c":   Rule(0.60,   "min. Metal5 enclosure of MIM"),
    "MIM.d":   Rule(0.36,   "min. MIM enclosure of TopVia1"),
    "MIM.e":   Rule(0.60,   "min. TopMetal1 space to MIM"),
    "MIM.f":   Rule(1.30,   "min. MIM area per device"),
    "MIM.g":   Rule(5625.0, "max. MIM area per device"),
}


def rule(name):
    return RULES[name].value
