"""Row template."""

from . import rules
from .rules import rule, snap, snap_up

# Site and rows
SITE_NAME = "CoreSite"
SITE_WIDTH = 0.48
TRACK = 0.42
ROW_TRACKS = 9
RAIL_WIDTH = 0.44

# Wells and implants, from the cell edges
NWELL_BOTTOM = 1.75
NWELL_ABOVE_TOP = 0.39
NWELL_BESIDE = 0.24
PSD_BOTTOM = 1.76
PSD_BELOW_TOP = 0.18
PSD_TAP_HALF = 0.18
PSD_BESIDE = 0.07

# Tap diffusion and contact pitch along the rails
TAP_HALF = snap_up(rule("Cnt.a") / 2 + rule("Cnt.c"))
TAP_CONTACT_PITCH = SITE_WIDTH
TAP_CONTACT_OFFSET = SITE_WIDTH / 2

# Metal1 overlap where a band strap joins a contact strap of its net
STRAP_JOIN = 0.05

# GDS layers of the kit
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "prBoundary": (189, 4),
}


class Rows:
    """Vertical plan of a cell of a given track count."""

    def __init__(self, tracks=ROW_TRACKS):
        if tracks < ROW_TRACKS:
            raise ValueError(f"a cell needs at least {ROW_TRACKS} tracks, not {tracks}")
        self.tracks = tracks
        self.spans = {}
        self.height = snap(tracks * TRACK)
        half_cont = rule("Cnt.a") / 2
        half_via = rule("V1.a") / 2
        pad_narrow, pad_long = rules.via_pad()
        strap = rules.strap_width()

        # Rail edges
        self.vss_top = RAIL_WIDTH / 2
        self.vdd_bottom = self.height - RAIL_WIDTH / 2

        # Implant and well edges
        self.nwell = (NWELL_BOTTOM, self.height + NWELL_ABOVE_TOP)
        self.psd_tap = (-PSD_TAP_HALF, PSD_TAP_HALF)
        self.psd = (PSD_BOTTOM, self.height - PSD_BELOW_TOP)

        # Diffusion row limits from the implant and well rules
        self.n_bottom = snap_up(PSD_TAP_HALF + rule("pSD.j"))
        self.p_top = snap(self.psd[1] - rule("pSD.i"))

        # Trunk tracks that leave room for a via pad off the rails
        lowest = self.vss_top + rule("M1.b") + pad_narrow / 2
        highest = self.vdd_bottom - rule("M1.b") - pad_narrow / 2
        self.trunks = [snap(k * TRACK) for k in range(1, tracks) if lowest <= k * TRACK <= highest]

        # Gate contact rows in the band: the second trunk and the third from the top
        self.gate_low = self.trunks[1]
        self.gate_high = self.trunks[-3]
        self.gate_rows = [self.gate_low, self.gate_high]
        # Metal1 runs may take any band track, the gate rows among them
        self.run_rows = [t for t in self.trunks if self.gate_low <= t <= self.gate_high]
        self.n_top_max = snap(self.gate_low - half_cont - rule("Cnt.e"))
        self.p_bottom_min = snap_up(self.gate_high + half_cont + rule("Cnt.e"))
        self.p_bottom_min = max(self.p_bottom_min, snap_up(self.nwell[0] + rule("NW.c")), snap_up(self.psd[0] + rule("pSD.i")))
        self.n_top_max = min(self.n_top_max, snap(self.nwell[0] - rule("NW.d")), snap(self.psd[0] - rule("pSD.j")))

        # Gate pad Metal1: a via pad, its ends enclosed on the sides, grown toward the band centre for area
        pad_height = rules.metal1_min_length(strap)
        self.low_pad = (snap(self.gate_low - half_via - rule("V1.c")), 0.0)
        self.low_pad = (self.low_pad[0], snap(self.low_pad[0] + pad_height))
        self.high_pad = (0.0, snap(self.gate_high + half_via + rule("V1.c")))
        self.high_pad = (snap(self.high_pad[1] - pad_height), self.high_pad[1])

        # Strap limits that keep Metal1 space to the gate pads
        self.n_strap_top = snap(self.low_pad[0] - rule("M1.b"))
        self.p_strap_bottom = snap_up(self.high_pad[1] + rule("M1.b"))
        self.n_trunks = [t for t in self.trunks if t + half_via + rule("V1.c") <= self.n_strap_top]
        self.p_trunks = [t for t in self.trunks if t - half_via - rule("V1.c") >= self.p_strap_bottom]

        # Widest finger in each row under a pad on the low or high gate row
        self.n_split_max = snap(self.n_top_max - self.n_bottom)
        self.p_split_max = snap(self.p_top - self.p_bottom_min)

        # Middle gate row, the lowest band track whose gate contact keeps Cnt.e from the tallest N row that
        # the well and implant allow; a column whose pad sits there takes the widest fingers
        n_well_top = min(snap(self.nwell[0] - rule("NW.d")), snap(self.psd[0] - rule("pSD.j")))
        p_well_bottom = max(snap_up(self.nwell[0] + rule("NW.c")), snap_up(self.psd[0] + rule("pSD.i")))
        self.gate_mid = min(t for t in self.run_rows if t - half_cont - rule("Cnt.e") >= n_well_top - 1e-9)
        self.n_width_max = snap(min(n_well_top, self.gate_mid - half_cont - rule("Cnt.e")) - self.n_bottom)
        self.p_width_max = snap(self.p_top - max(p_well_bottom, self.gate_mid + half_cont + rule("Cnt.e")))

        # Middle pad Metal1: as tall as leaves M1.b to runs on the band tracks either side, and as wide
        # as the area rule then needs
        half_mid = snap(TRACK - rules.band_strap_width() / 2 - rule("M1.b"))
        self.mid_pad = (snap(self.gate_mid - half_mid), snap(self.gate_mid + half_mid))
        self.mid_pad_width = 2 * snap_up(rule("M1.d") / (4 * half_mid))
        self.strap = strap

    def gate_row(self, name):
        """Height of the gate row named low, mid or high."""
        heights = {"low": self.gate_low, "mid": self.gate_mid, "high": self.gate_high}
        if name not in heights:
            raise ValueError(f"no gate row {name!r}")
        return heights[name]

    def jog_span(self):
        """Poly of the jog that crosses the band between the gates of a crossed pass-gate pair: Gat.b above
        the gate pad poly of the low row and below that of the high row, at most two gate lengths tall."""
        pad = rule("Cnt.a") / 2 + rule("Cnt.d")
        bottom = snap_up(self.gate_low + pad + rule("Gat.b"))
        top = snap(self.gate_high - pad - rule("Gat.b"))
        if top - bottom < rule("Gat.a") - 1e-9:
            raise ValueError(f"the band leaves {top - bottom:.3f} um for a poly jog, under Gat.a")
        return (bottom, snap(min(top, bottom + 2 * rule("Gat.a"))))

    def band_metal(self, use, y=None):
        """Metal1 span (bottom, top) that one use of the gate band draws in a column.

        cross: a strap from the N row to the P row; n_via, p_via: a source or drain strap from its row
        to a via at y, whose end is an endcap; n_run, p_run: such a strap up to a Metal1 run at y;
        low_pad, mid_pad, high_pad: a gate pad on its row, stretched to a via at y when y lies inside the band;
        run: a Metal1 run along the gate row at y.
        """
        key = (use, y)
        if key not in self.spans:
            self.spans[key] = self.band_span(use, y)
        return self.spans[key]

    def band_span(self, use, y):
        side = rule("V1.a") / 2 + rule("V1.c")
        end = rule("V1.a") / 2 + rule("V1.c1")
        half_run = rules.band_strap_width() / 2
        spans = {
            "cross": lambda: (self.n_strap_top, self.p_strap_bottom),
            "n_via": lambda: (self.n_strap_top, y + end),
            "n_run": lambda: (self.n_strap_top, y + side),
            "p_via": lambda: (y - end, self.p_strap_bottom),
            "p_run": lambda: (y - side, self.p_strap_bottom),
            "low_pad": lambda: (self.low_pad[0], max(self.low_pad[1], (self.gate_low if y is None else y) + side)),
            "mid_pad": lambda: (min(self.mid_pad[0], (self.gate_mid if y is None else y) - side),
                                max(self.mid_pad[1], (self.gate_mid if y is None else y) + side)),
            "high_pad": lambda: (min(self.high_pad[0], (self.gate_high if y is None else y) - side), self.high_pad[1]),
            "run": lambda: (y - half_run, y + half_run),
        }
        if use not in spans:
            raise ValueError(f"no band use {use!r}")
        if y is None and use not in ("cross", "low_pad", "mid_pad", "high_pad"):
            raise ValueError(f"band use {use} needs a height")
        low, high = spans[use]()
        return (snap(low), snap(high))

    def summary(self):
        return {
            "height": self.height, "trunks": self.trunks, "gate_rows": [self.gate_low, self.gate_mid, self.gate_high],
            "n_row": [self.n_bottom, snap(self.n_bottom + self.n_width_max)],
            "p_row": [snap(self.p_top - self.p_width_max), self.p_top],
        }
