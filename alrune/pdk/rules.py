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
    "Grid":   Rule(0.005,  "drawing grid"),

    # Metal(n), n = 2 to 5
    "Mn.a":   Rule(0.20,   "min. Metal(n) width"),
    "Mn.b":   Rule(0.21,   "min. Metal(n) space or notch"),
    "Mn.c":   Rule(0.005,  "min. Metal(n) enclosure of Via(n-1)"),
    "Mn.c1":  Rule(0.05,   "min. Metal(n) endcap enclosure of Via(n-1)"),
    "Mn.d":   Rule(0.144,  "min. Metal(n) area"),
    "Mn.e":   Rule(0.24,   "min. space where one line is wider than 0.39 and runs over 1.0"),
    "Mn.f":   Rule(0.60,   "min. space where one line is wider than 10.0 and runs over 10.0"),

    # Via(n), n = 2 to 4
    "Vn.a":   Rule(0.19,   "min. and max. Via(n) width"),
    "Vn.b":   Rule(0.22,   "min. Via(n) space"),
    "Vn.b1":  Rule(0.29,   "min. Via(n) space in an array over 3 by 3"),
    "Vn.c":   Rule(0.005,  "min. Metal(n) enclosure of Via(n)"),
    "Vn.c1":  Rule(0.05,   "min. Metal(n) endcap enclosure of Via(n)"),

    # TopVia1
    "TV1.a":  Rule(0.42,   "min. and max. TopVia1 width"),
    "TV1.b":  Rule(0.42,   "min. TopVia1 space"),
    "TV1.c":  Rule(0.10,   "min. Metal5 enclosure of TopVia1"),
    "TV1.d":  Rule(0.42,   "min. TopMetal1 enclosure of TopVia1"),

    # TopMetal1
    "TM1.a":  Rule(1.64,   "min. TopMetal1 width"),
    "TM1.b":  Rule(1.64,   "min. TopMetal1 space or notch"),

    # MIM
    "MIM.a":  Rule(1.14,   "min. MIM width"),
    "MIM.b":  Rule(0.60,   "min. MIM space"),
    "MIM.c":  Rule(0.60,   "min. Metal5 enclosure of MIM"),
    "MIM.d":  Rule(0.36,   "min. MIM enclosure of TopVia1"),
    "MIM.e":  Rule(0.60,   "min. TopMetal1 space to MIM"),
    "MIM.f":  Rule(1.30,   "min. MIM area per device"),
    "MIM.g":  Rule(5625.0, "max. MIM area per device"),
}


def rule(name):
    return RULES[name].value
