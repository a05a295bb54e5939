"""Kit layout rules measured on a drawn GDS: the substrate-tie distance of LU.b and wide-metal spacing."""

import math
from pathlib import Path
from typing import NamedTuple, Optional

import klayout.db as db

# layers, SG13G2 Layout Rules section 2 (layer table)
# LU.b (section 7.2.2) takes N+ Activ in PWell to a pSD tie in PWell. PWell is NOT(NWell OR PWell:block)
# (section 2) and N+ is Activ outside pSD and nSD:block (section 5.11), as in the kit's DRC deck.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
METALS = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)

# sides of the polygon standing in for a disk, short of its radius by 1 - cos(pi / n) (1.5 nm at 20 um)
DISK_SIDES = 256


class WideRule(NamedTuple):
    name: str
    layer_name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float
    exempt: Optional[tuple] = None


# wide-metal spacing, SG13G2 Layout Rules sections 5.16, 5.17 and 5.25
# TopMetal1 has no such rule (section 5.22), so TM1.b alone applies at every width.
WIDE_RULES = (
    WideRule("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
    *(rule
      for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for rule in (WideRule("Mn.e", f"Metal{number}", layer, 0.39, 1.0, 0.24),
                   WideRule("Mn.f", f"Metal{number}", layer, 10.0, 10.0, 0.6))),
    WideRule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0, exempt=IND),
)


class RulesError(RuntimeError):
    pass


class TieDistance(NamedTuple):
    distance_um: float
    x_um: float
    y_um: float


class SpaceMargin(NamedTuple):
    margin_um: float
    found: bool
    rule: Optional[WideRule] = None
    gap_um: Optional[float] = None
    x_um: Optional[float] = None
    y_um: Optional[float] = None


def load(gds, top):
    path = Path(gds)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RulesError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable ({error})") from error
    cell = layout.cell(top)
    if cell is None:
        raise RulesError(f"{path}: no cell {top}")
    if cell.bbox().empty():
        raise RulesError(f"{path}: cell {top} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def tie_regions(layout, cell):
    """N+ area and substrate ties, both in PWell."""
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    n_plus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    return n_plus, ties


def farthest_from_ties(n_plus, ties, dbu):
    """Largest distance from a point of n_plus to the nearest tie, by bisection on the tie's reach."""
    if n_plus.is_empty():
        raise RulesError("no N+ area outside NWell")
    if ties.is_empty():
        raise RulesError("N+ area outside NWell but no substrate tie")

    # Region.minkowski_sum took over a second a step on a tie ring with holes, so convex pieces grow alone
    pieces = list(ties.decompose_convex_to_region().each())

    def beyond(reach):
        circle = disk(reach)
        return n_plus - db.Region([piece.minkowski_sum(circle, False) for piece in pieces])

    box = n_plus.bbox() + ties.bbox()
    inside, outside = 2 * math.ceil(math.hypot(box.width(), box.height())) + 1, 0
    if not beyond(inside).is_empty():
        raise RulesError("tie reach does not cover the N+ area")
    while inside - outside > 1:
        reach = (inside + outside) // 2
        if beyond(reach).is_empty():
            inside = reach
        else:
            outside = reach

    # The disk is inscribed, so inside is an upper bound. The last uncovered piece marks the point.
    left = beyond(outside) if outside > 0 else n_plus
    point = min(left.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)).bbox().center()
    return TieDistance(inside * dbu, point.x * dbu, point.y * dbu)


def lub(gds, top):
    """LU.b: farthest point of any N+ area outside NWell from a substrate tie, in um."""
    layout, cell = load(gds, top)
    n_plus, ties = tie_regions(layout, cell)
    return farthest_from_ties(n_plus, ties, layout.dbu)


def wide_space(gds, top, window_um=2.0):
    """Least margin (gap less required spacing) over the wide-metal rules, in um.

    Pairs are searched up to window_um past each spacing. When there is none, margin_um is window_um,
    a lower bound, and found is False.
    """
    if not window_um > 0:
        raise RulesError(f"search window must be > 0 um, got {window_um}")
    layout, cell = load(gds, top)
    dbu = layout.dbu
    metals = {layer: region(layout, cell, layer) for layer in METALS}
    if all(metal.is_empty() for metal in metals.values()):
        raise RulesError(f"{gds}: no metal in cell {top}")

    window = round(window_um / dbu)
    worst = SpaceMargin(window_um, False)
    least = window
    for rule in WIDE_RULES:
        metal = metals[rule.layer]
        source = metal - region(layout, cell, rule.exempt) if rule.exempt else metal
        half = round(rule.width_um / 2 / dbu)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # the parallel run must exceed run_um, so the least projection is one database unit more
        space = round(rule.space_um / dbu)
        pairs = metal.separation_check(wide, space + window, False, db.Metrics.Euclidian, None,
                                       round(rule.run_um / dbu) + 1, None, True)
        for pair in pairs.each():
            if pair.distance() - space < least:
                least = pair.distance() - space
                centre = min(pair.first, pair.second, key=lambda edge: edge.length()).bbox().center()
                worst = SpaceMargin(least * dbu, True, rule, pair.distance() * dbu,
                                    centre.x * dbu, centre.y * dbu)
    return worst
