"""Testbenches of the heads and of the pseudo-NMOS load against a chain of xl_switch4 test tiles as long as their
rated path: python3 -m exlatt.benches.head --out build."""

import argparse
import dataclasses
from pathlib import Path

from exlatt.slice import gates

COMMAND = "python3 -m exlatt.benches.head"

WORDS = {3: "three", 4: "four"}


@dataclasses.dataclass(frozen=True)
class Head:
    cell: str
    rated: int          # switches in series
    load_ff: float      # precharge load on X
    suffix: str = ""    # of the bench names


HEADS = (Head("xl_head_x1", gates.HEAD_RATINGS["xl_head_x1"], 10),
         Head("xl_head_x2", gates.HEAD_RATINGS["xl_head_x2"], 20, "_x2"))

LOAD = "xl_pload_1"
LOAD_RATED = 3
RISE_LOAD_FF = 10

# contact and arm resistance of both terminals of a test tile, as in the switch4 bench
TILE_EXTRA = ["* contact and arm resistance of both terminals of a test tile, as in the switch4 bench",
              ".param arm_squares = {0.14 / 0.42}",
              ".param tile_extra = {2 * (rcn + rcl1 + arm_squares * rdn)}"]

SWITCHING_POINT = ["* switching point of a second inverter", "Xtrip in out vpwr 0 xl_inv_1", "Vin in 0 0"]


def contention_control(node, also=()):
    """X from the operating point, then the switching point of the second inverter by a DC sweep, and their
    difference as the contention margin."""
    return [
        ".control",
        "op",
        "let supply = v(vpwr)",
        f"let level = {node}",
        'echo "x_v = $&level"',
        *also,
        "",
        "dc vin 0 $&supply 0.001",
        "meas dc trip_v find v(in) when v(out)=v(in)",
        "let margin = trip_v - op1.level",
        'echo "margin_v = $&margin"',
        ".endc",
        ".end"]


def chain(length, top, bottom, gate, prefix=""):
    """Test tiles from top to bottom, N to S, with the contact and arm resistance between them."""
    if length < 1:
        raise ValueError("a chain has at least one tile")
    lines = []
    node = top
    for index in range(1, length + 1):
        south = f"{prefix}s{index}"
        after = bottom if index == length else f"{prefix}n{index + 1}"
        lines += [f"X{prefix}t{index} {node} {prefix}e{index} {south} {prefix}w{index} {gate} 0 xl_switch4",
                  f"R{prefix}t{index} {south} {after} {{tile_extra}}"]
        node = after
    return lines


def words(count):
    return WORDS.get(count, str(count))


def contention_deck(head):
    return "\n".join([
        f"* {head.cell} keeper against a {words(head.rated)}-switch path, written by {COMMAND}",
        "",
        "Vpwr vpwr 0 {vdd}",
        "",
        f"* evaluation with the keeper on: {words(head.rated)} test tiles N to S over the foot",
        f"Xhead vpwr 0 x vpwr 0 {head.cell}",
        "Xout x y vpwr 0 xl_inv_1",
        *chain(head.rated, "x", "foot", "vpwr"),
        "Xfoot vpwr foot vpwr 0 xl_foot_x1",
        "",
        "* keeper alone, X held at ground",
        f"Xkeeper vpwr 0 xk vpwr 0 {head.cell}",
        "Vxk xk 0 0",
        "",
        *SWITCHING_POINT,
        "",
        *TILE_EXTRA,
        "",
        *contention_control("v(x)", ["let keeper = supply / i(vxk) / 1000", 'echo "keeper_kohm = $&keeper"']),
        ""])


def precharge_deck(head):
    return "\n".join([
        f"* {head.cell} precharge of the rated load, written by {COMMAND}",
        "",
        "Vpwr vpwr 0 {vdd}",
        "Vkb kb 0 {vdd}",
        "Vclk clk 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)",
        "",
        f"Xhead clk kb x vpwr 0 {head.cell}",
        f"Cload x 0 {head.load_ff:g}f",
        "",
        "* start from an evaluated X",
        ".ic v(x)=0",
        "",
        ".control",
        "tran 1p 1.5n",
        "let supply = v(vpwr)[0]",
        "let half = supply / 2",
        "let high = 0.9 * supply",
        "meas tran clock_fall when v(clk)=$&half fall=1",
        "meas tran x_rise when v(x)=$&high rise=1",
        "let time = (x_rise - clock_fall) * 1e9",
        'echo "precharge_ns = $&time"',
        ".endc",
        ".end",
        ""])


def hold_deck(head):
    return "\n".join([
        f"* {head.cell} keeper holding X against an off path, written by {COMMAND}",
        "",
        "Vpwr vpwr 0 {vdd}",
        "",
        f"* evaluation with all {words(head.rated)} switches off, the foot on",
        f"Xhead vpwr 0 x vpwr 0 {head.cell}",
        "Xout x y vpwr 0 xl_inv_1",
        *chain(head.rated, "x", "foot", "0"),
        "Xfoot vpwr foot vpwr 0 xl_foot_x1",
        "",
        "* keeper alone, X held at the edge of the hold margin",
        f"Xkeeper vpwr 0 xk vpwr 0 {head.cell}",
        "Vxk xk 0 {vdd - 0.1}",
        "",
        *TILE_EXTRA,
        "",
        "* the default gmin of 1e-12 S would put more current across the off path than the devices leak",
        ".option gmin=1e-15",
        "",
        ".control",
        "op",
        "let drop = (v(vpwr) - v(x)) * 1000",
        "let budget = i(vxk) * 1e9",
        'echo "hold_drop_mv = $&drop"',
        'echo "budget_na = $&budget"',
        ".endc",
        ".end",
        ""])


def pload_deck(rated=LOAD_RATED, load_ff=RISE_LOAD_FF):
    """X low against the rated chain with no foot, each part alone, and X rising once the chain turns off."""
    return "\n".join([
        f"* {LOAD} against a {words(rated)}-switch path with no foot, written by {COMMAND}",
        "",
        "Vpwr vpwr 0 {vdd}",
        "",
        f"* X low: the load over {words(rated)} test tiles N to S, the last S at ground",
        f"Xload x vload 0 {LOAD}",
        "Vload vpwr vload 0",
        "Xout x y vpwr 0 xl_inv_1",
        *chain(rated, "x", "0", "vpwr"),
        "",
        "* the chain alone, 50 mV across",
        ".param vtest = 0.05",
        *chain(rated, "xc", "0", "vpwr", "c"),
        "Vxc xc 0 {vtest}",
        "",
        "* the load alone, X held at ground",
        f"Xalone xa vpwr 0 {LOAD}",
        "Vxa xa 0 0",
        "",
        f"* X rising into {load_ff:g} fF once the chain's gates fall at 1 ns with a 60 ps edge from 20 % to 80 %",
        f"Xrise xr vpwr 0 {LOAD}",
        f"Cr xr 0 {load_ff:g}f",
        *chain(rated, "xr", "0", "g", "r"),
        "Vg g 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
        "",
        *TILE_EXTRA,
        "",
        ".control",
        "op",
        "let level = v(x)",
        "let chain = v(xc) / (-i(vxc)) / 1000",
        "let load = v(vpwr) / i(vxa) / 1000",
        "let static = i(vload) * 1e6",
        'echo "x_low_v = $&level"',
        'echo "static_ua = $&static"',
        'echo "chain_kohm = $&chain"',
        'echo "load_kohm = $&load"',
        "",
        "tran 5p 20n",
        "let supply = v(vpwr)[0]",
        "let half = supply / 2",
        "let high = 0.9 * supply",
        "meas tran gate_fall when v(g)=$&half fall=1",
        "meas tran x_high when v(xr)=$&high rise=1",
        "let rise = (x_high - gate_fall) * 1e9",
        'echo "rise_ns = $&rise"',
        ".endc",
        ".end",
        ""])


def decks():
    written = {}
    for head in HEADS:
        written[f"contention{head.suffix}.sp"] = contention_deck(head)
        written[f"precharge{head.suffix}.sp"] = precharge_deck(head)
        written[f"hold{head.suffix}.sp"] = hold_deck(head)
    written["pload.sp"] = pload_deck()
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    out = Path(args.out) / "benches"
    out.mkdir(parents=True, exist_ok=True)
    for name, text in decks().items():
        path = out / name
        path.write_text(text)
        print(path)


if __name__ == "__main__":
    main()
