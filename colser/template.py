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

        # Widest finger in each row
        self.n_width_max = snap(self.n_top_max - self.n_bottom)
        self.p_width_max = snap(self.p_top - self.p_bottom_min)
        self.strap = strap

    def summary(self):
        return {
            "height": self.height, "trunks": self.trunks, "gate_rows": [self.gate_low, self.gate_high],
            "n_row": [self.n_bottom, self.n_top_max], "p_row": [self.p_bottom_min, self.p_top],
        }
