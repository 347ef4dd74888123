from culvert_grid.blocks import plan
from culvert_grid.placement import parse_vector

BITS = parse_vector(plan.VECTOR)
PORTS = plan.block_ports(BITS)
MSB_REQUEST = "dn[7]"
# on the P side pair 7's request closes the a half's nfet, on the N side the b half's pfet
GATES = {"p": ("msb4a_p", "gn"), "n": ("msb4b_n", "gp")}
SIGNS = {"p": "-", "n": "+"}
LEVELS = {"a": ("vrefp", "vrefn"), "b": ("vrefn", "vrefp")}


def lsb_plates():
    """(net, resting reference, requested reference, request) of every LSB half of both sides."""
    return [(plan.bottom_net(bit.name, side), *LEVELS[bit.name[-1]], plan.request_net(bit.name, side, BITS))
            for side in plan.SIDES for bit in plan.switched(BITS) if bit.node == "B"]


def standin(steps=None, delay_ns=0.5, faults=None, offsets=None):
    """A cdac8 subcircuit of ideal elements, with the two gate subcircuits it uses.

    steps maps each side to node A's response to dn[7] as (volts, tau in ns) pairs, each a first-order
    step summed with the others; a positive step moves the side its own way (topp down, topn up), and an
    empty list leaves node A at vcm. Both gates follow dn[7] after delay_ns through an ideal line.
    faults maps an LSB plate net to "early" (it follows its request while sample is high), "sample_top"
    (it follows its request once sample_top falls), "stuck" (it stays at rest after sample falls) or
    "missing"; offsets maps a plate net to volts added to it."""
    steps = {"p": [(0.45, 0.8)], "n": [(0.45, 0.6)]} if steps is None else steps
    faults = faults or {}
    offsets = offsets or {}
    lines = [f".subckt cdac8 {' '.join(PORTS)}"]

    # pair 7 gates and node A
    for side in plan.SIDES:
        instance, _ = GATES[side]
        lines.append(f"X{instance} {MSB_REQUEST} drive_{side} vdd vss standin_gate_{side}")
        terms = []
        for index, (volts, tau_ns) in enumerate(steps[side]):
            lines += [f"Bstep_{side}{index} step_{side}{index} vss v={volts}*v(drive_{side})/v(vdd)",
                      f"Rstep_{side}{index} step_{side}{index} settled_{side}{index} 1k",
                      f"Cstep_{side}{index} settled_{side}{index} vss {tau_ns}p"]
            terms.append(f" {SIGNS[side]} v(settled_{side}{index})")
        lines.append(f"Bnode_a_{side} {plan.top_net('A', side)} vss v=v(vcm){''.join(terms)}")
        lines.append(f"Bnode_b_{side} {plan.top_net('B', side)} vss v=v(vcm)")

    # LSB plates
    for net, rest, requested, request in lsb_plates():
        fault = faults.get(net)
        if fault == "missing":
            continue
        moved = {"early": f"v({request})/v(vdd)", "stuck": "0",
                 "sample_top": f"v({request})/v(vdd)*(1 - v(sample_top)/v(vdd))",
                 None: f"v({request})/v(vdd)*(1 - v(sample)/v(vdd))"}[fault]
        lines.append(f"B{net} {net} vss v=v({rest}) + (v({requested}) - v({rest}))*{moved} + {offsets.get(net, 0)}")
    lines.append(".ends cdac8")

    # gates
    # A lossless line, driven by an ideal source and ended in its own impedance, repeats the request
    # exactly delay_ns later, so the gate's 50 % point is known to the picosecond.
    for side, (_, gate) in GATES.items():
        follower = "Egn gn vss drive vss 1" if gate == "gn" else "Bgp gp vss v=v(vdd) - v(drive)"
        lines += [f".subckt standin_gate_{side} req drive vdd vss", "Esend sent vss req vss 1",
                  f"Tline sent vss drive vss z0=50 td={delay_ns}n", "Rend drive vss 50", follower,
                  f".ends standin_gate_{side}"]
    return "\n".join(lines) + "\n"


def parasitic_standin(parasitic_ff, half_ff, atten_ff):
    """A cdac8 whose LSB halves of half_ff hang on the references through 1 kOhm, with atten_ff from node B to
    node A and parasitic_ff[side] from node B to vss."""
    lines = [f".subckt cdac8 {' '.join(PORTS)}"]
    for side in plan.SIDES:
        lines += [f"Ca{side} mid{side} a{side} {half_ff}f", f"Ra{side} a{side} vrefp 1k",
                  f"Cb{side} mid{side} b{side} {half_ff}f", f"Rb{side} b{side} vrefn 1k",
                  f"Catten{side} mid{side} top{side} {atten_ff}f",
                  f"Cparasitic{side} mid{side} vss {parasitic_ff[side]}f"]
    return "\n".join(lines + [".ends cdac8"]) + "\n"
