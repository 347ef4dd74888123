import sys
from pathlib import Path

# the post step runs from the project's root with this file's folder on the path, so both are added
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import carry  # noqa: E402
import post_step  # noqa: E402
from carry import Conversion, code_centre, ns  # noqa: E402
from culvert_grid import kits  # noqa: E402

RESOLUTION = carry.PAIRS + 1
# One code in each sixteenth of the range, its low four bits the complement of the sixteenth's number read
# backwards, so the high and the low bits each run through all 16 values and every bit is set in eight codes.
# Over these codes the mean reference charge of cdac8's ideal array and of the binary-weighted array each lie
# within 0.3 % of their means over all 256 codes, and their ratio within 0.1 %. Their inputs, at the codes'
# centres, lie inside the rails.
CODES = tuple(16 * sixteenth + 15 - int(f"{sixteenth:04b}"[::-1], 2) for sixteenth in range(16))
# Each conversion is a transient from the sampled operating point that samples again at CLOSING_NS, 7.5 ns
# after its last request on either kit, and the charge is integrated from the start until RESTORED_NS, when the
# plates that the conversion moved are back on their recycling references. Node B's reset at vcm is slow, and the
# charge that its tail still drew through the LSB plates after RESTORED_NS was 0.25 % of the conversion's in a
# run of code 16 at tt that went on for 100 ns, and on SG13G2 0.09 % of it, flowing back.
CLOSING_NS = carry.END_NS["sky130"]
RESTORED_NS = CLOSING_NS + 10.0
# one unit capacitor, charged by a ramp of 1 V in 1 ns
UNIT_RAMP_NS = (1.0, 2.0)
# Each source's current charges a meter capacitor of this many farads through a current-controlled current
# source, so the meter's voltage is the charge that the source has delivered. The simulator integrates the
# meter step for step as it integrates the block's capacitors. On the ideal stand-in of the tests, an integral of
# the sampled currents by meas was off by up to 0.5 % at this step, and the meters agree with the charge model
# within 0.02 %.
METER_FARADS = 1e-12
METERS = {"vrefp": "p", "vrefn": "n", "vunit": "unit"}


class ChargeError(Exception):
    """A run log that the post step cannot turn into figures."""


def binary_charge(code, bits=RESOLUTION):
    """Charge from vrefp for one conversion of a differential binary-weighted array, in C0 Vref.

    Each side holds capacitors of 2^(n-1), ..., 2, 1 C0 and a 1 C0 termination, T = 2^n C0 in all for n bits,
    samples its input on every bottom plate and then switches by trial and error. The P side tries bit m
    (m = n-1 down to 0) by putting its capacitor on vrefp with the rest at vrefn, keeps it there if the bit is
    set and returns it to vrefn with the next trial if not. The N side holds the complementary levels. With
    b_i the code's bits, the P side's capacitance on vrefp during trial m is

        D_m = 2^m + sum over i > m of b_i 2^i,

    and the N side's is T - D_m. The first trial draws 2^(n-2) C0 Vref on each side whatever the input. Each
    later trial changes D by delta_m = 2^m - R_m, where R_m = (1 - b_(m+1)) 2^(m+1) is the capacitor that the
    previous trial returns, so the floating top plates move by +-delta_m Vref / T. A capacitor C on vrefp
    draws C (dV_plate - dV_top), so the P side draws 2^m - D_m delta_m / T and the N side
    R_m + (T - D_m) delta_m / T. Over a conversion:

        Q = 2^(n-1) + sum over m = 0 to n-2 of [2^m + R_m + delta_m (1 - 2 D_m / T)]

    The last decision switches nothing, and the reset returns every plate to the input, so neither draws on
    vrefp. Averaged over all codes this is the conventional array's switching energy of Ginsburg and
    Chandrakasan, sum over i = 1 to n of 2^(n+1-2i) (2^i - 1) C0 Vref^2.
    """
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 2:
        raise ValueError(f"a binary-weighted array needs at least 2 bits, got {bits!r}")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** bits:
        raise ValueError(f"a code of {bits} bits is a whole number from 0 to {2 ** bits - 1}, got {code!r}")
    total = 2 ** bits
    charge = 2.0 ** (bits - 1)
    for m in range(bits - 2, -1, -1):
        kept = sum((code >> i & 1) << i for i in range(m + 1, bits))
        on_vrefp = 2 ** m + kept
        returned = (1 - (code >> (m + 1) & 1)) * 2 ** (m + 1)
        change = 2 ** m - returned
        charge += 2 ** m + returned + change * (1 - 2 * on_vrefp / total)
    return charge


def conversions():
    return [Conversion(code, code_centre(code)) for code in CODES]


def deck_path(kit="sky130"):
    return carry.BENCHES / kit / "cdac8_charge.sp"


def deck(kit_name="sky130"):
    """The kits differ in the generator and in the unit capacitor that the binary-weighted array is built of."""
    command = carry.generator(__file__, kit_name)
    kit = kits.load(kit_name)
    side = f"{kit.unit_side * kit.dbu_um:g}{kit.spice_unit}"
    first, last = UNIT_RAMP_NS
    lines = [f"cdac8 reference charge per conversion, generated by {command}",
             "* each conversion starts from the sampled state at its code's centre, raises the requests of the code's",
             "* decisions from pair 7 to pair 1 and samples again; the charge from each reference is integrated", "",
             *carry.circuit(CLOSING_NS),
             f"Xunit unit 0 {kit.capacitor_model} w={side} l={side}",
             f"Vunit unit 0 pwl(0 0 {ns(first)} 0 {ns(last)} 1)", "", "* charge meters"]
    for source, tag in METERS.items():
        lines += [f"Fmeter_{tag} meter_{tag} 0 {source} 1", f"Cmeter_{tag} meter_{tag} 0 {METER_FARADS:g}",
                  f".ic v(meter_{tag})=0"]
    lines += [".options klu noinit", "", ".control", "set numdgt=10",
              f"save vdd {' '.join(f'meter_{tag}' for tag in METERS.values())}", "let high = @vdd[dc]"]

    for index, conversion in enumerate(conversions()):
        code = conversion.code
        lines += ["", f"* code {code}", *carry.setting(conversion, CLOSING_NS), *carry.transient(code, RESTORED_NS)]
        if index == 0:
            lines += [f"meas tran supply find v(vdd) at={ns(CLOSING_NS)}", "let vdd_v = supply", "print vdd_v",
                      *meter("unit", "unit_ff", last + 0.5)]
        for tag in ("p", "n"):
            lines += meter(tag, f"charge_{tag}_{code}", RESTORED_NS)
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def meter(tag, figure, time):
    """Lines that print in fC the charge that a meter's source has delivered from the start until time."""
    return [f"meas tran meter_{tag}_start find v(meter_{tag}) at=0",
            f"meas tran meter_{tag}_end find v(meter_{tag}) at={ns(time)}",
            f"let {figure} = {1e15 * METER_FARADS:g}*(meter_{tag}_end - meter_{tag}_start)", f"print {figure}"]


def figure_names():
    return ["vdd_v", "unit_ff"] + [f"{name}_{code}" for code in CODES for name in ("finished", "charge_p", "charge_n")]


def figures_of(text):
    """Figures of a run: the mean charge cdac8 draws from vrefp per conversion, and its ratio to the mean charge
    of the binary-weighted array over the same codes, with that array's C0 the measured kit unit and its span
    the measured supply. vrefn is at 0 V, so the charge it takes back carries no energy and is printed only.
    """
    figures = carry.read_figures(text, figure_names(), ChargeError)
    carry.check_finished(figures, CODES, RESTORED_NS, ChargeError)
    unit_ff, supply = figures["unit_ff"], figures["vdd_v"]
    if not unit_ff > 0:
        raise ChargeError(f"the unit capacitor reads {unit_ff} fF")
    if not supply > 0:
        raise ChargeError(f"vdd reads {supply} V")

    # means over the codes
    drawn = [figures[f"charge_p_{code}"] for code in CODES]
    binary = [binary_charge(code) * unit_ff * supply for code in CODES]
    if not sum(drawn) > 0:
        raise ChargeError(f"cdac8 draws {sum(drawn)} fC from vrefp over {len(CODES)} conversions")
    count = len(CODES)
    return {"charge_fc": sum(drawn) / count,
            "charge_c0_vref": sum(drawn) / count / (unit_ff * supply),
            "vrefn_charge_fc": sum(figures[f"charge_n_{code}"] for code in CODES) / count,
            "binary_charge_fc": sum(binary) / count,
            "ratio_to_binary": sum(drawn) / sum(binary)}


def post(folder):
    post_step.print_figures(figures_of(post_step.read_log(folder, ChargeError)))


if __name__ == "__main__":
    post_step.main("charge", "post step of the charge bench, or with --write-deck its deck", "kit of the deck to write",
                   deck_path, deck, lambda folder, kit: post(folder), ChargeError)
