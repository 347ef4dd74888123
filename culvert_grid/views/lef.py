def macro(drawing, ground=("vss",)):
    kit = drawing.kit
    scale = kit.DBU_UM
    left, bottom, right, top = drawing.shapes["boundary"][0]
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {drawing.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN {0} 0 0 ;".format(drawing.name),
             f"  SIZE {(right - left) * scale:.3f} BY {(top - bottom) * scale:.3f} ;"]
    by_net = {}
    for net, layer, box in drawing.pins:
        by_net.setdefault(net, []).append((layer, box))
    for net in sorted(by_net):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {'GROUND' if net in ground else 'SIGNAL'} ;"]
        for layer, (x1, x2, y1, y2) in by_net[net]:
            lines += ["    PORT", f"      LAYER {kit.LEF_LAYERS[layer]} ;",
                      f"        RECT {x1 * scale:.3f} {y1 * scale:.3f} {x2 * scale:.3f} {y2 * scale:.3f} ;", "    END"]
        lines.append(f"  END {net}")
    lines.append("  OBS")
    for layer in sorted(kit.LEF_LAYERS):
        boxes = drawing.shapes.get(layer)
        if not boxes:
            continue
        x1 = min(box[0] for box in boxes)
        y1 = min(box[1] for box in boxes)
        x2 = max(box[2] for box in boxes)
        y2 = max(box[3] for box in boxes)
        lines += [f"    LAYER {kit.LEF_LAYERS[layer]} ;",
                  f"      RECT {x1 * scale:.3f} {y1 * scale:.3f} {x2 * scale:.3f} {y2 * scale:.3f} ;"]
    lines += ["  END", f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
