#!/usr/bin/env python3
"""LU.b and the wide-line spacing rules of IHP SG13G2, counted on a built GDS.

Layers, derivations and values follow the kit's own KLayout deck and layer map
(libs.tech/klayout/tech: ihp-sg13g2.drc and sg13g2.lyp).
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DEFAULT_GDS = "build/layout/angle_rail.gds"
DEFAULT_CELL = "angle_rail"

# GDS layer/datatype, drawing purposes unless named otherwise (tech/sg13g2.lyp)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)  # nSD.block
PSD = (14, 0)
IND = (27, 0)  # inductor marker: TM2.bR is not checked inside it
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)  # PWell.block
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

METALS = {
    "Metal1": METAL1,
    "Metal2": METAL2,
    "Metal3": METAL3,
    "Metal4": METAL4,
    "Metal5": METAL5,
    "TopMetal2": TOPMETAL2,
}

LU_B_UM = 20.0  # LU_b in sg13g2_tech_default.json
DISC_SIDES = 256  # the 20 um reach is a 256-gon round the true circle, at most 3 nm beyond it
MARKERS = 5  # places printed in notes, each rule


@dataclass(frozen=True)
class WideRule:
    figure: str
    rule: str
    layers: tuple  # names in METALS
    width_um: float  # a part counts as wide where it is wider than this
    run_um: float  # ... and the parallel run is more than this
    space_um: float  # least space beside it
    unwide: tuple = ()  # layers inside which no part counts as wide


WIDE_RULES = (
    WideRule("wide_metal1_violations", "M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    WideRule("wide_metal_2to5_violations", "Mn.e",
             ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    WideRule("wide_metal_10um_violations", "M1.f/Mn.f",
             ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    WideRule("wide_topmetal2_violations", "TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0, (IND,)),
)


class RuleError(Exception):
    """The GDS or the cell can't be judged."""


# ---------------------------------------------------------------- reading

def _kind(path):
    """GDS (optionally gzipped) or OASIS by the file's first bytes, else None."""
    with open(path, "rb") as f:
        head = f.read(16)
    if head[:4] == b"\x00\x06\x00\x02":  # HEADER record
        return "GDS"
    if head[:2] == b"\x1f\x8b":
        return "gzip"
    if head.startswith(b"%SEMI-OASIS"):
        return "OASIS"
    return None


def load(path, cell_name):
    """The layout and its cell `cell_name`; RuleError when either can't be had."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file (build it first: make layout)")
    try:
        kind = _kind(path)
    except OSError as exc:
        raise RuleError(f"{path}: can't be read: {exc}") from exc
    if kind is None:
        raise RuleError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise RuleError(f"{path}: unreadable {kind}: {str(exc).strip()}") from exc
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise RuleError(f"{path}: no cell '{cell_name}' (top cells: {tops})")
    return layout, cell


def _region(layout, cell, layer):
    """All shapes of `layer` in `cell` and below, flattened and merged; empty if absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _um(layout, value):
    return int(round(value / layout.dbu))


def _at(layout, box):
    c = box.center()
    return f"({c.x * layout.dbu:.3f}, {c.y * layout.dbu:.3f}) um"


# ---------------------------------------------------------------- LU.b

def _disc(radius):
    """A regular polygon round a circle of `radius` (dbu) centred on the origin."""
    outer = radius / math.cos(math.pi / DISC_SIDES) + 1  # +1 dbu: still round it after rounding
    return db.Polygon([db.Point(round(outer * math.cos(a)), round(outer * math.sin(a)))
                       for a in (2 * math.pi * (i + 0.5) / DISC_SIDES
                                 for i in range(DISC_SIDES))])


def latchup(layout, cell):
    """LU.b: pieces of N+ Activ outside an n-well that lie beyond 20 um of every substrate tie.

    Derivation, as the kit's deck (ihp-sg13g2.drc, common derivations):
        pwell    = cell extent - PWell.block - NWell - the 1-dbu rim of DigiSub
        N+ Activ = Activ - (pSD + nSD.block)        nact_fet = N+ Activ & pwell
        P+ Activ = Activ & pSD                      ptap (tie) = P+ Activ & pwell
    The kit flags a whole N+ polygon that an octagonal 20 um growth of the ties does not touch
    (nact_fet.not_interacting); we take the rule's words, "any portion", and count the pieces of
    nact_fet left outside the true 20 um reach (a circle round every tie), so an N+ strip whose
    far end passes 20 um counts as one violation too.
    Returns (figures, notes).
    """
    notes = []
    activ = _region(layout, cell, ACTIV)
    if activ.is_empty():
        notes.append("note: LU.b: no Activ in the cell, nothing to judge")
        return {"lub_violations": 0, "tie_count": 0, "nplus_regions": 0}, notes

    chip = db.Region(cell.bbox())
    digisub = _region(layout, cell, DIGISUB)
    digisub_rim = digisub - digisub.sized(-1)
    pwell = chip - _region(layout, cell, PWELL_BLOCK) - _region(layout, cell, NWELL) - digisub_rim
    psd = _region(layout, cell, PSD)
    nplus = ((activ - (psd + _region(layout, cell, NSD_BLOCK))) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()

    if ties.is_empty():
        far = nplus
        if not nplus.is_empty():
            notes.append("note: LU.b: no substrate tie (P+ Activ outside NWell) in the cell, "
                         "every N+ area counts")
    else:
        reach = ties.minkowski_sum(_disc(LU_B_UM / layout.dbu)).merged()
        far = (nplus - reach).merged()
    pieces = sorted(far.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    for polygon in pieces[:MARKERS]:
        box = polygon.bbox()
        notes.append(f"note: LU.b: N+ beyond {LU_B_UM:g} um of every tie at {_at(layout, box)}, "
                     f"{box.width() * layout.dbu:.2f} by {box.height() * layout.dbu:.2f} um")
    figures = {
        "lub_violations": len(pieces),
        "tie_count": ties.count(),
        "nplus_regions": nplus.count(),
    }
    return figures, notes


# ---------------------------------------------------------------- wide lines

def _projected(p, q):
    """Length of edge p's projection onto edge q, clipped to q (dbu)."""
    dx, dy = q.dx(), q.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    t1 = ((p.p1.x - q.p1.x) * dx + (p.p1.y - q.p1.y) * dy) / length
    t2 = ((p.p2.x - q.p1.x) * dx + (p.p2.y - q.p1.y) * dy) / length
    lo, hi = min(t1, t2), max(t1, t2)
    return max(0.0, min(hi, length) - max(lo, 0.0))


def wide_violations(metal, width, run, space, unwide=None):
    """Edge pairs of `metal` closer than `space` where at least one side is a wide part.

    All in dbu. As the kit's deck: the wide parts are what survives shrinking and growing back
    by half the width (square corners), so a part counts as wide where it is wider than
    `width`; a violation is a space under `space` between any metal edge and a wide part's
    edge whose projection onto the other is more than `run`, measured square to the edges
    (projection metrics). The kit's own two-layer form (metal.sep(wide, ...)) lets a wide
    edge's own metal edge, which lies on it, shield it, so it misses two wide lines side by
    side; here the space check runs on the metal alone (shielded, each pair once) and keeps a
    pair where a wide part's edge carries the run. Returns an EdgePairs.
    """
    hits = db.EdgePairs()
    if metal.is_empty():
        return hits
    source = metal - unwide if unwide is not None and not unwide.is_empty() else metal
    half = width // 2
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return hits
    candidates = metal.space_check(space, whole_edges=False, metrics=db.Region.Projection,
                                   min_projection=run + 1).interacting(wide)
    if candidates.is_empty():
        return hits
    wide_sides = metal.edges() & wide.edges()  # metal edges that bound a wide part
    for pair in candidates.each():
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(max(_projected(part, other), _projected(other, part)) > run
                   for part in (db.Edges(own) & wide_sides).each()):
                hits.insert(pair)
                break
    return hits


def wide_metal(layout, cell):
    """One figure per wide-line rule, summed over its layers. Returns (figures, notes)."""
    metals = {name: _region(layout, cell, layer) for name, layer in METALS.items()}
    figures, notes = {}, []
    for rule in WIDE_RULES:
        unwide = db.Region()
        for layer in rule.unwide:
            unwide += _region(layout, cell, layer)
        total, per_layer, places = 0, [], []
        for name in rule.layers:
            pairs = wide_violations(metals[name], _um(layout, rule.width_um),
                                    _um(layout, rule.run_um), _um(layout, rule.space_um), unwide)
            total += pairs.count()
            per_layer.append(f"{name} {pairs.count()}")
            places += [f"{name} {_at(layout, p.bbox())}" for p in pairs.each()]
        figures[rule.figure] = total
        if len(rule.layers) > 1 and total:
            notes.append(f"note: {rule.rule}: " + ", ".join(per_layer))
        for place in places[:MARKERS]:
            notes.append(f"note: {rule.rule}: space under {rule.space_um:g} um beside a line "
                         f"wider than {rule.width_um:g} um at {place}")
    return figures, notes


# ---------------------------------------------------------------- the whole

def measure(path, cell_name=DEFAULT_CELL):
    """Every figure of the GDS's cell, in printing order, and the notes. Raises RuleError."""
    layout, cell = load(path, cell_name)
    read = [ACTIV] + list(METALS.values())
    if all(_region(layout, cell, layer).is_empty() for layer in read):
        names = ", ".join(f"{l}/{d}" for l, d in read)
        raise RuleError(f"{path}: cell '{cell_name}' has no shapes on any layer the rules read "
                        f"({names}): not an SG13G2 layout?")
    lub, lub_notes = latchup(layout, cell)
    wide, wide_notes = wide_metal(layout, cell)
    figures = {"lub_violations": lub["lub_violations"]}
    figures.update(wide)
    figures["tie_count"] = lub["tie_count"]
    figures["nplus_regions"] = lub["nplus_regions"]
    return figures, lub_notes + wide_notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS, help=f"default {DEFAULT_GDS}")
    parser.add_argument("--cell", default=DEFAULT_CELL, help=f"default {DEFAULT_CELL}")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 when any rule has a violation")
    args = parser.parse_args(argv)
    try:
        figures, notes = measure(args.gds, args.cell)
    except RuleError as exc:
        print(f"rules.py: error: {exc}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}")
    for note in notes:
        print(note)
    broken = [name for name, value in figures.items() if name.endswith("_violations") and value]
    if args.strict and broken:
        print(f"rules.py: violations of {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
