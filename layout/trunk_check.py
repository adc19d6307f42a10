# ==============================================================================
# trunk_check.py    Resistance and current density of supply trunks
# ==============================================================================
# Run with the klayout module's Python: trunk_check.py CORE.gds
#
# A net is found by its Metal3 label. Its trunk is the Metal3 shape under the
# label, and its feeding tracks are the Metal2 tracks joined to the trunk by
# Via2 that carry at least half as many Via1 risers as its busiest track. Each
# feeding track is taken to carry the net's current divided by the rows that
# share it, and each trunk segment the sum over the taps beyond it, at most
# the net's current. The drop along a track uses its full current over its
# whole length, which bounds the tapering current of the real row.

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------
# SG13G2 Process Specification Rev. 1.2: sheet resistances at their maximum
# (section 2.13), via resistance at its maximum (section 2.14) and current
# limits for 11 years at 105 C (section 2.15).

LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}
LABEL  = (30, 25)

SHEET     = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103}    # ohm per square
VIA_OHM   = 20.0                                                   # per cut
VIA_LIMIT = 0.4                                                    # mA per cut
WIDE      = {"Metal1": (0.36, 1.0), "Metal2": (0.3, 2.0), "Metal3": (0.3, 2.0)}   # above um: mA/um
NARROW    = {"Metal1": 0.36, "Metal2": 0.6, "Metal3": 0.6}         # mA, at or below that width

# ------------------------------------------------------------------------------
# Supply nets at full load
# ------------------------------------------------------------------------------
# vin and vout carry the pass's 15 mA load and 1 mA standing current over its
# four rows. gnd carries up to 1.5 mA of the sink's standing current over its
# two rows, and 0.25 mA of the conveyor's is added to it.

NETS = {
    "vin":  (16.0,  4),
    "vout": (16.0,  4),
    "gnd":  (1.75,  2),
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------


def limit(layer, width):
    """Allowed current in mA of a line of the given width in um."""
    above, density = WIDE[layer]
    return density * width if width > above else NARROW[layer]


def read(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"trunk_check.py: {path} has {len(top)} top cells, expected one")
    regions = {name: db.Region(top[0].begin_shapes_rec(layout.layer(*spec))).merged()
               for name, spec in LAYERS.items()}
    labels = {}
    for shape in top[0].shapes(layout.layer(*LABEL)).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, shape.text.trans.disp)
    return layout.dbu, regions, labels


def trace(net, current, rows, dbu, regions, labels):
    """Returns the rows of the report for one net, or raises SystemExit."""
    if net not in labels:
        raise SystemExit(f"trunk_check.py: net {net} has no Metal3 label")
    pin = labels[net]
    trunks = [p for p in regions["Metal3"].each() if p.inside(pin) or p.bbox().contains(pin)]
    if not trunks:
        raise SystemExit(f"trunk_check.py: net {net} has no Metal3 under its label")
    trunk = db.Region(trunks[0])
    box = trunks[0].bbox()
    if box.height() < box.width():
        raise SystemExit(f"trunk_check.py: trunk of {net} is not vertical")

    # tracks joined to the trunk, with their risers and cuts
    tracks = []
    for polygon in regions["Metal2"].interacting(trunk).each():
        track = db.Region(polygon)
        cuts = regions["Via2"].inside(track & trunk).count()
        if cuts:
            risers = regions["Via1"].inside(track).count()
            tracks.append({"box": polygon.bbox(), "cuts": cuts, "risers": risers})
    busiest = max((t["risers"] for t in tracks), default=0)
    feeding = [t for t in tracks if busiest and 2 * t["risers"] >= busiest]
    if len(feeding) < rows:
        raise SystemExit(f"trunk_check.py: net {net} has {len(feeding)} feeding tracks, expected {rows}")
    share = current / rows

    # trunk, from the pin to the farthest tap
    width = box.width() * dbu
    distance = sorted(abs(t["box"].center().y - pin.y) * dbu for t in feeding)
    resistance = drop = 0.0
    start = 0.0
    for index, end in enumerate(distance):
        segment = SHEET["Metal3"] * (end - start) / width
        resistance += segment
        drop += segment * min(current, share * (len(distance) - index))
        start = end
    trunk_current = min(current, share * len(distance))
    report = [(net, "Metal3", width, distance[-1], resistance, drop, trunk_current,
               limit("Metal3", width), "mA")]

    # farthest feeding track, and the narrowest for its density
    farthest = max(feeding, key=lambda t: abs(t["box"].center().y - pin.y))
    narrowest = min(feeding, key=lambda t: t["box"].height())
    length = max(abs(farthest["box"].left - box.center().x), abs(farthest["box"].right - box.center().x)) * dbu
    track_width = narrowest["box"].height() * dbu
    track_ohm = SHEET["Metal2"] * length / (farthest["box"].height() * dbu)
    report.append((net, "Metal2", track_width, length, track_ohm, track_ohm * share, share,
                   limit("Metal2", track_width), "mA"))

    # Via2 cuts where the tracks meet the trunk
    fewest = min(t["cuts"] for t in feeding)
    report.append((net, "Via2", fewest, None, VIA_OHM / fewest, VIA_OHM / fewest * share, share / fewest,
                   VIA_LIMIT, "cut"))
    return report


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def main(path):
    dbu, regions, labels = read(path)
    failed = []
    print(f"{'net':<6}{'layer':<8}{'width':>8}{'length':>9}{'ohm':>8}{'drop mV':>9}"
          f"{'mA/um':>8}{'limit':>8}  verdict")
    for net, (current, rows) in NETS.items():
        for name, layer, width, length, ohm, drop, amps, allowed, unit in trace(net, current, rows, dbu,
                                                                                 regions, labels):
            if unit == "cut":
                size, run, density, bound = f"{width:d} cut" + "s" * (width > 1), "", amps, allowed
            else:
                size, run, density, bound = f"{width:.2f}", f"{length:.1f}", amps / width, allowed / width
            verdict = "ok" if amps <= allowed else "OVER"
            if verdict != "ok":
                failed.append(f"{name} {layer}")
            print(f"{name:<6}{layer:<8}{size:>8}{run:>9}{ohm:>8.3f}{drop:>9.2f}"
                  f"{density:>8.3f}{bound:>8.3f}  {verdict}")
    print("Via2 figures are mA per cut against the limit per cut; widths and lengths are in um.")
    if failed:
        print("trunk_check.py: over the current limit: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: trunk_check.py CORE.gds")
    sys.exit(main(sys.argv[1]))
