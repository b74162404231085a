"""LEF writer."""

from .template import SITE_NAME


class LefError(Exception):
    pass


def write_lef(drawing, options, path, directions, ports):
    """Write the abstract with its pins in the order of the subcircuit's ports, which LVS compares."""
    name = drawing.name
    missing = [port for port in ports if port not in drawing.pins]
    extra = sorted(set(drawing.pins) - set(ports))
    if missing or extra:
        raise LefError(f"{name}: the drawn pins lack {missing} and add {extra} to the ports {' '.join(ports)}")
    lines = [f"# {name}: written by colser.generate from cells/{name}.cdl and cells/{name}.toml", "",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}"]
    row = options["kind"] == "row"
    lines += [f"  CLASS {'CORE' if row else 'BLOCK'} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
              f"  SIZE {drawing.width:.3f} BY {drawing.height:.3f} ;"]
    if row:
        lines += ["  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    pin_metal = set()
    for net in ports:
        lines.append(f"  PIN {net}")
        if net == "VDD":
            lines += ["    DIRECTION INOUT ;", "    USE POWER ;", "    SHAPE ABUTMENT ;"]
        elif net == "VSS":
            lines += ["    DIRECTION INOUT ;", "    USE GROUND ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions.get(net, 'INOUT')} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        shapes = list(drawing.pins[net])
        # Supply straps belong to their rail's pin
        if net in ("VDD", "VSS"):
            shapes += [("Metal1", x0, y0, x1, y1) for layer, x0, y0, x1, y1, owner in drawing.shapes
                       if layer == "Metal1" and owner == net]
        for layer in sorted({s[0] for s in shapes}):
            lines.append(f"      LAYER {layer} ;")
            for _, x0, y0, x1, y1 in sorted({s for s in shapes if s[0] == layer}):
                lines.append(f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
                pin_metal.add((layer, x0, y0, x1, y1))
        lines += ["    END", f"  END {net}"]
    obstructions = {}
    for layer, x0, y0, x1, y1, owner in drawing.shapes:
        if layer in ("Metal1", "Metal2") and (layer, x0, y0, x1, y1) not in pin_metal and owner not in ("VDD", "VSS"):
            obstructions.setdefault(layer, set()).add((x0, y0, x1, y1))
    if obstructions:
        lines.append("  OBS")
        for layer in sorted(obstructions):
            lines.append(f"    LAYER {layer} ;")
            for x0, y0, x1, y1 in sorted(obstructions[layer]):
                lines.append(f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
