"""SG13G2 rule table."""

# Values in um (areas in um2), keyed by the rule names of the kit's DRC decks.
RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.0,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.c1": 0.05,
    "M2.d": 0.144,
    "LU.d1": 6.0,
}

GRID = 0.005


def rule(name):
    return RULES[name]


def snap_up(value, grid=GRID):
    """Round up to the manufacturing grid."""
    steps = round(value / grid, 6)
    whole = int(steps)
    if steps > whole:
        whole += 1
    return round(whole * grid, 4)


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)


# Derived figures
def contacted_gate_pitch():
    """Gate to gate across a shared source/drain contact."""
    return snap_up(rule("Gat.a") + 2 * rule("Cnt.f") + rule("Cnt.a"))


def series_gate_pitch():
    """Gate to gate across an uncontacted diffusion."""
    return snap_up(rule("Gat.a") + rule("Gat.b"))


def contact_end():
    """Activ from its edge to the gate across an end contact."""
    return snap_up(rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f"))


def via_pad():
    """Metal1 pad under a Via1 with side and end enclosure: (narrow, long)."""
    return (snap_up(rule("V1.a") + 2 * rule("V1.c")), snap_up(rule("V1.a") + 2 * rule("V1.c1")))


def strap_width():
    """Source/drain strap width: holds a via with end enclosure on its sides."""
    return via_pad()[1]


def band_strap_width():
    """Metal1 through the gate band, wide enough to take a via."""
    return max(rule("M1.a"), via_pad()[0])


def metal2_min_length():
    """Shortest Metal2 trunk of minimum width that meets the area rule."""
    return snap_up(rule("M2.d") / rule("M2.a"))


def metal1_min_length(width):
    return snap_up(rule("M1.d") / width)


def metal1_gap(a, b):
    """Vertical gap between two Metal1 spans (bottom, top) in one column; negative where they overlap."""
    return round(max(a[0], b[0]) - min(a[1], b[1]), 6)


def metal1_clear(a, b):
    """Whether two Metal1 spans of different nets in one column keep M1.b."""
    return metal1_gap(a, b) >= rule("M1.b") - 1e-9
