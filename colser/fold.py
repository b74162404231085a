"""Transistor folding."""

import math
from dataclasses import dataclass

from .rules import rule, snap


class FoldError(Exception):
    pass


@dataclass
class Finger:
    device: str
    index: int
    kind: str
    gate: str
    drain: str
    source: str
    width: float
    length: float


def contact_width_min():
    """Least finger width that holds a source/drain contact."""
    return snap(rule("Cnt.a") + 2 * rule("Cnt.c"))


def fold(devices, rows):
    """Split every transistor into equal fingers that fit its row."""
    fingers = []
    for device in devices:
        limit = rows.n_width_max if device.kind == "n" else rows.p_width_max
        count = max(device.fingers, math.ceil(round(device.w / limit, 6)))
        width = None
        for trial in range(count, count + 4):
            each = round(device.w / trial, 6)
            if abs(each - snap(each)) < 1e-6:
                count, width = trial, snap(each)
                break
        if width is None:
            width = snap(device.w / count)
            if abs(width * count - device.w) > 0.005 * device.w:
                raise FoldError(f"{device.name}: w = {device.w} um does not split into {count} fingers on the grid")
        if width > limit:
            raise FoldError(f"{device.name}: finger of {width} um is wider than the row's {limit} um")
        if width < contact_width_min():
            raise FoldError(f"{device.name}: finger of {width} um is narrower than a contacted diffusion "
                            f"({contact_width_min()} um)")
        if abs(device.l - rule("Gat.a")) > 1e-6 and device.l < rule("Gat.a"):
            raise FoldError(f"{device.name}: l = {device.l} um is under Gat.a")
        for index in range(count):
            # Alternate source and drain so fingers of one device share diffusion
            drain, source = (device.drain, device.source) if index % 2 == 0 else (device.source, device.drain)
            fingers.append(Finger(device.name, index, device.kind, device.gate, drain, source, width, device.l))
    return fingers
