import sys
from dataclasses import dataclass
from pathlib import Path

# the post step runs from the project's root with this file's folder on the path, so both are added
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import post_step  # noqa: E402
from culvert_grid import kits, model  # noqa: E402
from culvert_grid.blocks import plan  # noqa: E402
from culvert_grid.placement import parse_vector  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent
BITS = parse_vector(plan.VECTOR)
PORTS = plan.block_ports(BITS)
PAIRS = len({bit.name[:-1] for bit in plan.switched(BITS)})
TOP_CODE = 2 ** (PAIRS + 1) - 1
CARRIES = tuple(range(1, PAIRS + 1))
INPUT_CODES = (15, 16, 239, 240)
DIRECTIONS = ("up", "dn")

# Each conversion is a transient of its own that starts from the operating point with sample and sample_top
# high, where the resets hold both nodes at vcm and the MSB plates sit on the input. The block's switches at vcm
# are slow, so a conversion that followed another after a sampling phase of a few ns would start with node A
# off by tenths of a volt, a reset error that these benches do not judge. Requests come one SAR cycle apart,
# the 5 ns that the settling row allows pair 7, and the levels are read at the kit's END_NS. Times are in ns.
SAMPLE_TOP_NS = 1.0
SAMPLE_NS = 1.5
FIRST_REQUEST_NS = 6.5
CYCLE_NS = 5.0
# The levels are read 7.5 ns after the last request on SKY130. On SG13G2 at ss_hot node A still moved by
# 0.024 LSB from 5 to 7.5 ns after pair 1's request and by 0.004 LSB from 7 to 9.5 ns, so its levels are read
# 9.5 ns after it. The end is a whole ns because a measure at the end of a run to 46.5 ns found the time out of
# the run's interval.
END_NS = {"sky130": 44.0, "sg13g2": 46.0}
EDGE_NS = 0.05
# the levels of codes 0, 127 and 255 at tt moved by under 0.0005 LSB on SKY130 and 0.001 LSB on SG13G2 from a
# run at 100 ps to one at this step
STEP_PS = 500

# a level that still moves by more than DRIFT_LIMIT_LSB over the last DRIFT_NS has not settled
DRIFT_NS = 2.5
DRIFT_LIMIT_LSB = 0.01


class CarryError(Exception):
    """A run log that the post step cannot turn into figures."""


@dataclass(frozen=True)
class Conversion:
    """One conversion: the code whose decisions it takes, and vinp - vinn in volts per volt of reference span."""

    code: int
    vin: float = 0.0

    @property
    def label(self):
        return str(self.code) if self.vin == 0 else f"input_{self.code}"


def requests(code):
    """The request that each pair raises for a code, as (pair, "up" or "dn"), pair 7 first.

    The first decision is the code's bit 7, taken before any switching, and pair k then switches on bit k. A set
    bit means that topp - topn was below zero, so the pair must raise it: up[k] lifts the P side's b half to
    vrefp and lowers the N side's a half to vrefn. A cleared bit raises dn[k], which lowers the P side's a half
    and lifts the N side's b half. The last decision, bit 0, switches nothing.
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= TOP_CODE:
        raise ValueError(f"a code is a whole number from 0 to {TOP_CODE}, got {code!r}")
    return [(pair, "up" if code >> pair & 1 else "dn") for pair in range(PAIRS, 0, -1)]


def carry_codes():
    """Codes converted for the carries, one for each distinct set of decisions, in increasing order.

    The carries need codes 2^k - 1 and 2^k for k = 1 to 7, and the end codes 0 and 255. Codes 2m and 2m + 1
    take the same decisions, so code 1 takes code 0's level and code 3 code 2's, and each set of decisions is
    converted once, under the lowest of these codes that takes it.
    """
    codes = sorted({0, TOP_CODE} | {2 ** k - 1 for k in CARRIES} | {2 ** k for k in CARRIES})
    chosen = {}
    for code in codes:
        chosen.setdefault(code >> 1, code)
    return tuple(chosen.values())


def code_centre(code):
    """Differential input at the centre of a code of the ideal array, in volts per volt of reference span."""
    steps = model.bit_steps(model.HALF_UNITS, model.ATTENUATION_UNITS, 0)
    levels = model.transition_levels(steps, steps)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return float(levels[0] + (code - 0.5) * lsb)


def conversions():
    return [Conversion(code) for code in carry_codes()] + [Conversion(code, code_centre(code)) for code in INPUT_CODES]


def request_ns(pair):
    return FIRST_REQUEST_NS + (PAIRS - pair) * CYCLE_NS


def ns(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "n"


def _pwl(points):
    return "pwl(" + " ".join(f"{ns(time)} {level}" for time, level in points) + ")"


def phase(time, closing=None):
    """Points of a sampling phase that falls at time and, with closing, rises again then."""
    points = [(0, "{vdd}"), (time, "{vdd}"), (time + EDGE_NS, "0")]
    return points + ([(closing, "0"), (closing + EDGE_NS, "{vdd}")] if closing else [])


def request_points(pair, level, closing=None):
    """Points of a request that rises to level at its pair's time and, with closing, falls again then."""
    time = request_ns(pair)
    points = [(0, "0"), (time, "0"), (time + EDGE_NS, level)]
    return points + ([(closing, level), (closing + EDGE_NS, "0")] if closing else [])


def circuit(closing=None):
    """The block, its supplies and references, and the sources of one conversion, which alter sets up.

    With closing, sampling starts again at that time and every request falls, as at the next conversion.
    """
    nodes = [port.replace("[", "").replace("]", "") for port in PORTS]
    lines = [f"Xdut {' '.join(nodes)} cdac8", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vrefp vrefp 0 {vdd}",
             "Vrefn vrefn 0 0", "Vcm vcm 0 {vdd/2}", "Vvinp vinp 0 dc {vdd/2}", "Vvinn vinn 0 dc {vdd/2}",
             f"Vsample_top sample_top 0 {_pwl(phase(SAMPLE_TOP_NS, closing))}",
             f"Vsample sample 0 {_pwl(phase(SAMPLE_NS, closing))}"]
    for direction in DIRECTIONS:
        for pair in range(PAIRS, 0, -1):
            lines.append(f"V{direction}{pair} {direction}{pair} 0 {_pwl(request_points(pair, '0', closing))}")
    return lines


def setting(conversion, closing=None):
    """alter lines that set up one conversion: the inputs, and each request rising to vdd or staying low.

    The supply's value is read from its source into the vector high before the first conversion.
    """
    raised = dict(requests(conversion.code))
    lines = []
    for side, sign in zip(plan.SIDES, (1, -1)):
        lines += [f"let input_{side} = high*{0.5 + sign * conversion.vin / 2:.9g}",
                  f"alter vvin{side} dc = $&input_{side}"]
    for direction in DIRECTIONS:
        for pair in range(PAIRS, 0, -1):
            level = "$&high" if raised[pair] == direction else "0"
            values = " ".join(f"{time * 1e-9:.6g} {value}" for time, value in request_points(pair, level, closing))
            lines.append(f"alter @v{direction}{pair}[pwl] = [ {values} ]")
    return lines


def transient(label, stop_ns):
    """One conversion's transient with a fixed largest step, and the time it reached, which a cut run shows."""
    return [f"tran {STEP_PS}p {ns(stop_ns)} 0 {STEP_PS}p",
            f"let finished_{label} = 1e9*time[length(time) - 1]", f"print finished_{label}"]


def deck_path(kit="sky130"):
    return BENCHES / kit / "cdac8_carry.sp"


def generator(script, kit):
    """The command that writes a kit's deck with a bench script of this folder; the SKY130 decks name the script
    alone."""
    if kit not in kits.KNOWN:
        raise ValueError(f"unknown kit '{kit}'; known kits: {', '.join(sorted(kits.KNOWN))}")
    command = f"benches/sky130/{Path(script).name}"
    return command if kit == "sky130" else f"{command} --write-deck --kit {kit}"


def deck(kit="sky130"):
    """The deck holds the block, ideal sources and measures only, so the kits differ in the generator and the
    time at which the levels are read."""
    generated = generator(__file__, kit)
    end_ns = END_NS[kit]
    nodes_b = [plan.top_net("B", side) for side in plan.SIDES]
    lines = [f"cdac8 major-carry levels and node B, generated by {generated}",
             "* each conversion starts from the sampled state, then raises the requests of its code's decisions from",
             "* pair 7 to pair 1; with both inputs at vcm node A ends at the code's level", "",
             *circuit(), ".options klu noinit", "", ".control", "set numdgt=10",
             f"save topp topn vdd {' '.join(f'xdut.{node}' for node in nodes_b)}", "let high = @vdd[dc]"]
    for index, conversion in enumerate(conversions()):
        code = conversion.code
        lines += ["", f"* code {code}{'' if conversion.vin == 0 else ' from its input'}", *setting(conversion),
                  *transient(conversion.label, end_ns)]
        if index == 0:
            lines += [f"meas tran supply find v(vdd) at={ns(end_ns)}", "let vdd_v = supply", "print vdd_v"]
        if conversion.vin == 0:
            for moment, time in (("late", end_ns - DRIFT_NS), ("end", end_ns)):
                lines += [f"meas tran topp_{moment}_{code} find v(topp) at={ns(time)}",
                          f"meas tran topn_{moment}_{code} find v(topn) at={ns(time)}",
                          f"let {moment}_{code} = topp_{moment}_{code} - topn_{moment}_{code}",
                          f"print {moment}_{code}"]
        else:
            # node B floats from the fall of sample_top to the end of the conversion
            window = f"from={ns(SAMPLE_TOP_NS)} to={ns(end_ns)}"
            for side, node in zip(plan.SIDES, nodes_b):
                for extreme, word in (("min", "low"), ("max", "high")):
                    measure = f"{node}_{extreme}_{code}"
                    figure = f"node_b_{side}_{word}_{code}"
                    lines += [f"meas tran {measure} {extreme} v(xdut.{node}) {window}", f"let {figure} = {measure}",
                              f"print {figure}"]
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_figures(text, names, error=CarryError):
    """The value printed once under each name as 'name = number'; a missing, repeated or unreadable one fails."""
    return post_step.read_figures(text, names, error)


def check_finished(figures, labels, stop_ns, error=CarryError):
    """A transient cut short still prints its measures, so each one must have reached its end."""
    for label in labels:
        if figures[f"finished_{label}"] < stop_ns - 1e-3:
            raise error(f"the transient {label} stopped at {figures[f'finished_{label}']:g} ns of {stop_ns:g} ns")


def carry_dnl(levels):
    """Signed DNL in LSB at each major carry k, from node A's level at the end of each converted code.

    levels maps each code of carry_codes() to its level, which the code one above it shares when it is odd.
    The decisions of codes 2^k - 1 and 2^k differ by one level step, which in a linear array is two LSB: the
    transition into 2^k, taken with pairs k to 1 still in the recycling state, lies midway between the two
    levels, so codes 2^k - 1 and 2^k each take half of the step. The LSB is that of the endpoint fit,
    (level(255) - level(0)) / 254, the span from the first transition to the last.
    """
    converted = {code >> 1: code for code in carry_codes()}

    def level(code):
        return levels[converted[code >> 1]]

    span = level(TOP_CODE) - level(0)
    if not span > 0:
        raise CarryError(f"node A moves by {span:.6g} V from code 0 to code {TOP_CODE}; "
                         "the up requests must raise topp - topn")
    lsb = span / (TOP_CODE - 1)
    return {k: (level(2 ** k) - level(2 ** k - 1)) / (2 * lsb) - 1 for k in CARRIES}, lsb


def node_b_margin(figures, supply):
    """Smallest distance in volts from node B of either side to vss or vdd over the conversions of real inputs."""
    distances = []
    for code in INPUT_CODES:
        for side in plan.SIDES:
            low, high = figures[f"node_b_{side}_low_{code}"], figures[f"node_b_{side}_high_{code}"]
            if low > high:
                raise CarryError(f"node B of side {side} reads a low of {low} V above its high of {high} V "
                                 f"at code {code}")
            distances += [low, supply - high]
    return min(distances)


def figure_names():
    names = ["vdd_v"] + [f"finished_{conversion.label}" for conversion in conversions()]
    names += [f"{moment}_{code}" for code in carry_codes() for moment in ("late", "end")]
    names += [f"node_b_{side}_{word}_{code}" for code in INPUT_CODES for side in plan.SIDES for word in ("low", "high")]
    return names


def figures_of(text, kit="sky130"):
    figures = read_figures(text, figure_names())
    check_finished(figures, [conversion.label for conversion in conversions()], END_NS[kit])
    levels = {code: figures[f"end_{code}"] for code in carry_codes()}
    dnl, lsb = carry_dnl(levels)

    drift = max(abs(figures[f"end_{code}"] - figures[f"late_{code}"]) for code in carry_codes()) / lsb
    if drift > DRIFT_LIMIT_LSB:
        raise CarryError(f"node A still moves by {drift:.3g} LSB over the last {DRIFT_NS:g} ns, more than "
                         f"{DRIFT_LIMIT_LSB:g} LSB, so the levels have not settled")

    result = {"lsb_mv": 1000 * lsb}
    for k, value in dnl.items():
        result[f"carry{k}_dnl_lsb"] = value
    result["dnl_lsb"] = max(abs(value) for value in dnl.values())
    result["drift_lsb"] = drift
    result["node_b_margin_mv"] = 1000 * node_b_margin(figures, figures["vdd_v"])
    return result


def post(folder, kit="sky130"):
    post_step.print_figures(figures_of(post_step.read_log(folder, CarryError), kit))


if __name__ == "__main__":
    post_step.main("carry", "post step of the carry bench, or with --write-deck its deck", "kit of the deck or the run",
                   deck_path, deck, post, CarryError)
