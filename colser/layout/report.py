"""Layout report read from the written GDS."""

from colser.spec import SPEC, SpacedRow, pair_distance, spaced_rows
from .template import LAYERS, SITE_WIDTH


class ReportError(Exception):
    pass


def extract(gds, cdl, cell):
    """Nets of the written layout, named through a comparison with the schematic."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ReportError(f"cannot read {gds}: {error}")
    top = layout.cell(cell)
    if top is None:
        raise ReportError(f"{gds} has no cell {cell}")
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return lvs.make_layer(layout.layer(*LAYERS[name]), name)

    activ, poly, contact, psd, nwell = (layer(n) for n in ("Activ", "GatPoly", "Cont", "pSD", "NWell"))
    metal1, via1, metal2 = (layer(n) for n in ("Metal1", "Via1", "Metal2"))
    text1 = lvs.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "m1text")
    text2 = lvs.make_text_layer(layout.layer(*LAYERS["Metal2.text"]), "m2text")
    nactiv, pactiv = activ - psd, activ & psd
    ndevice, ntap = nactiv - nwell, nactiv & nwell
    pdevice, ptap = pactiv & nwell, pactiv - nwell
    ngate, pgate = ndevice & poly, pdevice & poly
    nsd, psd_region = ndevice - poly, pdevice - poly
    substrate = lvs.make_layer("substrate")
    for region, name in ((nsd, "nsd"), (psd_region, "psd"), (ntap, "ntap"), (ptap, "ptap")):
        lvs.register(region, name)
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_nmos"), {"SD": nsd, "G": ngate, "P": poly, "W": substrate})
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_pmos"), {"SD": psd_region, "G": pgate, "P": poly, "W": nwell})
    for a, b in ((nsd, contact), (psd_region, contact), (ntap, contact), (ptap, contact), (ntap, nwell), (poly, contact),
                 (contact, metal1), (metal1, via1), (via1, metal2), (metal1, text1), (metal2, text2)):
        lvs.connect(a, b)
    for region in (nsd, psd_region, ntap, ptap, nwell, poly, contact, metal1, via1, metal2):
        lvs.connect(region)
    lvs.connect_global(ptap, "VSS")
    lvs.connect_global(substrate, "VSS")
    lvs.extract_netlist()

    reference = db.Netlist()
    try:
        reference.read(str(cdl), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise ReportError(f"cannot read {cdl}: {error}")
    # Fingers of a folded device are parallel devices: combine them on both sides before comparing
    lvs.netlist().combine_devices()
    reference.combine_devices()
    lvs.reference = reference
    comparer = db.NetlistComparer()
    comparer.same_device_classes(lvs.netlist().device_class_by_name("sg13_lv_nmos"),
                                 reference.device_class_by_name("SG13_LV_NMOS"))
    comparer.same_device_classes(lvs.netlist().device_class_by_name("sg13_lv_pmos"),
                                 reference.device_class_by_name("SG13_LV_PMOS"))
    matched = lvs.compare(comparer)
    names = {}
    xref = lvs.xref()
    for pair in xref.each_circuit_pair():
        for net_pair in xref.each_net_pair(pair):
            if net_pair.first() is not None and net_pair.second() is not None:
                names[net_pair.second().name] = net_pair.first()
    if not matched and not names:
        raise ReportError(f"the layout of {cell} does not match its netlist, so its nets cannot be named")
    return lvs, layout, names, {"nsd": nsd, "psd": psd_region}, matched


def diffusion_of(lvs, net, layers, kinds=frozenset("np")):
    """Merged source and drain diffusion of one net, of the kinds asked (n, p)."""
    import klayout.db as db

    region = db.Region()
    for kind in sorted(kinds):
        region += lvs.shapes_of_net(net, layers[f"{kind}sd"], True)
    return region.merged()


def distance(first, second, dbu):
    """Least edge-to-edge distance between two regions, in um."""
    import klayout.db as db

    if first.is_empty() or second.is_empty():
        raise ReportError("a net has no diffusion to measure")
    if not (first & second).is_empty():
        return 0.0

    # Search as far as the two regions reach, so that every pair is seen
    box = (first + second).bbox()
    search = int(box.width() + box.height()) + 1
    pairs = first.separation_check(second, search, False, db.Metrics.Euclidian)
    best = None
    for pair in pairs.each():
        value = pair.distance() * dbu
        best = value if best is None else min(best, value)
    if best is None:
        raise ReportError(f"no diffusion pair lies within {search * dbu:.3f} um")
    return round(best, 4)


def input_rows(cell, options):
    """Generator input pairs, kept apart between all their diffusions in any state."""
    both = frozenset("np")
    return [SpacedRow(cell, first, both, second, both, "any", reason="generator input")
            for first, second in options["pairs"]]


def cell_rows(cell, options, spec=SPEC):
    """The spaced rows of a cell: the specification's, or its generator input pairs when it lists none."""
    return spaced_rows(cell, spec) or input_rows(cell, options)


def report(cell, gds, made, spec=SPEC):
    """Measure the written GDS against the specification's pair distance."""
    limit = pair_distance(spec)
    return measure(cell, gds, made, limit, cell_rows(cell, made["options"], spec))


def row_distances(lvs, names, layers, dbu, rows):
    """Drawn distance of each row between the diffusions it names; None where a node has none of them."""
    found = []
    for row in rows:
        regions = []
        for net, kinds in ((row.first, row.first_kinds), (row.second, row.second_kinds)):
            if layout_net(names, net) is None:
                raise ReportError(f"net {net} of a spaced row is not found in the layout")
            region = diffusion_of(lvs, layout_net(names, net), layers, kinds)
            if kinds and region.is_empty():
                raise ReportError(f"{net} has no {'/'.join(sorted(kinds)).upper()} diffusion, which a spaced row "
                                  f"of {row.cell} names")
            regions.append(region)
        # A node with no diffusion in the cell is struck in the cells that drive it
        if not row.first_kinds or not row.second_kinds:
            found.append(None)
            continue
        found.append(distance(regions[0], regions[1], dbu))
    return found


def closer(value, limit):
    """Whether a measured distance lies under the limit, beyond the rounding of the measurement."""
    return value < limit - 1e-9


def measure_rows(cell, gds, cdl, rows):
    """Drawn distances of spaced rows in a written GDS, for benches that report them."""
    lvs, layout, names, layers, matched = extract(gds, cdl, cell)
    if not matched:
        raise ReportError(f"the layout {gds} does not match {cdl}, so its nets cannot be named")
    return row_distances(lvs, names, layers, layout.dbu, rows)


def pair_label(first, first_kinds, second, second_kinds, state):
    where = "" if state == "any" else f" in {state}"
    return f"{first} ({first_kinds}) and {second} ({second_kinds}){where}"


def pair_line(cell, pair):
    """One printed line of a measured row, or of a row with a node that has no diffusion in the cell."""
    if pair["distance_um"] is None:
        return (f"{cell}: pair {pair['label']} not measured: a node has no diffusion in {cell}, "
                f"so the row binds the cells that drive it")
    verdict = "ok" if pair["ok"] else "BELOW THE LIMIT"
    return f"{cell}: pair {pair['label']} {pair['distance_um']:.3f} um (limit {pair['limit_um']:.3f} um) {verdict}"


def layout_net(names, net):
    """The extracted net of a schematic net, whose name the SPICE reader may have raised to upper case."""
    return names.get(net, names.get(net.upper()))


def measure(cell, gds, made, limit, wanted):
    lvs, layout, names, layers, matched = extract(gds, made["cdl"], cell)
    dbu = layout.dbu
    drawing, options, sequence = made["drawing"], made["options"], made["sequence"]
    pairs = []
    for row, value in zip(wanted, row_distances(lvs, names, layers, dbu, wanted)):
        kinds = ["/".join(sorted(k)).upper() or "none" for k in (row.first_kinds, row.second_kinds)]
        pairs.append({"nets": [row.first, row.second], "diffusions": kinds, "state": row.state,
                      "distance_um": value, "limit_um": limit, "ok": value is None or not closer(value, limit),
                      "label": pair_label(row.first, kinds[0], row.second, kinds[1], row.state)})

    # Least distance between the copies of different stages, recorded only
    copies = {}
    for column in sequence.columns:
        for row in ("n", "p"):
            placed = getattr(column, row)
            if placed is not None and column.copy:
                for net in (placed.left, placed.right):
                    if net not in ("VDD", "VSS"):
                        copies.setdefault((column.stage, column.copy), set()).add(net)
    cross = None
    for (stage_a, copy_a), nets_a in copies.items() if matched else ():
        for (stage_b, copy_b), nets_b in copies.items():
            if copy_a != 1 or copy_b != 2 or stage_a == stage_b:
                continue
            for net_a in sorted(nets_a - nets_b):
                for net_b in sorted(nets_b - nets_a):
                    a, b = layout_net(names, net_a), layout_net(names, net_b)
                    if a is None or b is None:
                        raise ReportError(f"net {net_a if a is None else net_b} of a stage is not found in the layout")
                    value = distance(diffusion_of(lvs, a, layers), diffusion_of(lvs, b, layers), dbu)
                    if cross is None or value < cross["distance_um"]:
                        cross = {"nets": [net_a, net_b], "distance_um": value}

    # Judge the pairs, and refuse a cell that names none without saying why
    problems = []
    if not matched:
        problems.append("the layout does not match its netlist")
    if not pairs and not options.get("unpaired"):
        problems.append("no redundant pair was measured")
    problems += [f"{pair['label']} are {pair['distance_um']:.3f} um apart, under {limit:.3f} um"
                 for pair in pairs if not pair["ok"]]

    wiring = {}
    for layer in ("Metal1", "Metal2"):
        wiring[layer] = round(sum((x1 - x0) * (y1 - y0) for l, x0, y0, x1, y1, net in drawing.shapes if l == layer), 4)
    return {
        "cell": cell,
        "kind": options["kind"],
        "width_um": drawing.width,
        "height_um": drawing.height,
        "area_um2": round(drawing.width * drawing.height, 4),
        "sites": int(round(drawing.width / SITE_WIDTH)),
        "tracks": made["rows"].tracks,
        "transistors": len(made["circuit"].devices),
        "fingers": len(made["fingers"]),
        "stages": sequence.stages,
        "search": made.get("search", {}),
        "jogs": len(sequence.jogs),
        "cut_counts": made["cuts"],
        "trunk_tracks": made["rows"].trunks,
        "routes": made["plan"].routes(),
        "doglegs": made["plan"].doglegs(),
        "pairs": pairs,
        "unpaired": options.get("unpaired", ""),
        "pair_limit_source": "doc/spec.md, Redundant pair distance",
        "least_cross_stage_distance_um": cross["distance_um"] if cross else None,
        "least_cross_stage_nets": cross["nets"] if cross else [],
        "metal_area_um2": wiring,
        "layout_matches_netlist": bool(matched),
        "problems": problems,
        "ok": not problems,
    }
