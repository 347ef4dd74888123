import klayout.db as kdb

from culvert_grid.checks.inputs import CheckError, load_cell, load_kit


def _ends(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def wide_spacing(gds, name, kit):
    """Every place where metal comes closer than a wide-line space to a line wider than the rule's width, over a
    run longer than the rule's, closest first.

    The wide part of a layer is what survives shrinking it by half the width and growing it back. Its edges are
    checked against every edge of the layer with no shielding, so that two wide lines facing each other are
    measured as well as a narrow line beside a wide one. A wide part's side that cuts across a line where it
    narrows is no edge of the metal and is left out.
    """
    if isinstance(kit, str):
        kit = load_kit(kit)
    if not kit.wide_spaces:
        raise CheckError(f"kit {kit.name} lists no wide-line spaces to measure")
    layout, cell = load_cell(gds, name)
    dbu = layout.dbu

    found = []
    for layers, width, space, run in kit.wide_spaces:
        for layer in layers:
            metal = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layers[layer]))).merged()
            wide = metal.sized(-(width // 2)).sized(width // 2)
            if wide.is_empty():
                continue
            edges = metal.edges()
            pairs = metal.separation_check(wide, space, False, kdb.Metrics.Euclidian, None, run + 1, None,
                                           shielded=False)
            seen = set()
            for pair in pairs.each():
                if not (kdb.Edges([pair.second]) - edges).is_empty():
                    continue
                key = frozenset((_ends(pair.first), _ends(pair.second)))
                if key in seen:
                    continue
                seen.add(key)
                centre = pair.bbox().center()
                length = min(pair.first.length(), pair.second.length())
                found.append((pair.distance(), f"{layer} is {pair.distance() * dbu:.3f} um from a line wider than "
                                               f"{width * dbu:g} um over {length * dbu:.3f} um at "
                                               f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}), under "
                                               f"{space * dbu:g} um"))
    return [message for _, message in sorted(found)]
