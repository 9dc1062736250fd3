# ---------------------------------------------------------------------------
# coupling.py    Gate-net coupling to X in the extracted array
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from measure.wrdata import DataError, read_text, run

GATE_NETS      = ("gp_n", "gp_p", "gn_n", "gn_p")
X_NETS         = ("xp", "xn")
SUBCIRCUIT     = "transconductor"
DELTA_LIMIT_FF = 8.0
FORWARD_LIMIT_FF = 4.0

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def farads(token, path, number):
    match = VALUE.match(token)
    if not match:
        raise DataError(path, f"line {number}: capacitance '{token}' is not a number")
    suffix = match.group(2).lower()
    if suffix.endswith("f") and suffix != "f":
        suffix = suffix[:-1]
    if suffix not in SCALE:
        raise DataError(path, f"line {number}: unit '{match.group(2)}' of '{token}' is unknown")
    return float(match.group(1)) * SCALE[suffix]


def lines_of(text):
    """Logical lines with their first line numbers, continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def couplings(path):
    """Capacitance between each pair of nets of the array, in farads.

    Keys are sorted pairs of net names, so "C1 xp gp_n" and "C2 gp_n xp"
    add to one entry.
    """
    path = Path(path)
    text = read_text(path)
    found = defaultdict(float)
    inside = False
    seen = False
    for number, line in lines_of(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == SUBCIRCUIT
            seen = seen or inside
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if inside and keyword.startswith("c"):
            if len(words) < 4:
                raise DataError(path, f"line {number}: capacitor '{line}' has no value")
            first, second = words[1], words[2]
            found[tuple(sorted((first, second)))] += farads(words[3], path, number)
    if not seen:
        raise DataError(path, f"no subcircuit {SUBCIRCUIT}")
    return found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def deltas(found, path):
    """Coupling of each gate net to xp less its coupling to xn, in fF."""
    nets = {net for pair in found for net in pair}
    missing = [net for net in GATE_NETS + X_NETS if net not in nets]
    if missing:
        raise DataError(path, f"no capacitor on {', '.join(missing)}")
    result = {}
    for gate in GATE_NETS:
        to_xp = found.get(tuple(sorted((gate, "xp"))), 0.0)
        to_xn = found.get(tuple(sorted((gate, "xn"))), 0.0)
        result[gate] = (to_xp - to_xn) * 1e15
    return result


def figures(path):
    found = couplings(path)
    delta = deltas(found, path)
    forward = (delta["gp_n"] + delta["gp_p"] - delta["gn_n"] - delta["gn_p"]) / 2
    result = []
    for gate in GATE_NETS:
        result.append((f"to_xp_{gate}_ff", found.get(tuple(sorted((gate, "xp"))), 0.0) * 1e15))
        result.append((f"to_xn_{gate}_ff", found.get(tuple(sorted((gate, "xn"))), 0.0) * 1e15))
        result.append((f"delta_{gate}_ff", delta[gate]))
    result.append(("delta_worst_ff", max(abs(value) for value in delta.values())))
    result.append(("forward_ff", forward))
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.coupling",
        description="Print, from an extracted netlist of the transconductor, the coupling of "
                    "each gate net to xp and to xn, their difference delta (to xp less to xn) "
                    "and the forward coupling (delta_gp_n + delta_gp_p - delta_gn_n - "
                    "delta_gn_p)/2, all in fF.",
        epilog=f"Exits with status 1 on an unreadable netlist, and with status 2 when a "
               f"|delta| exceeds {DELTA_LIMIT_FF:g} fF or the |forward coupling| "
               f"{FORWARD_LIMIT_FF:g} fF.")
    parser.add_argument("netlist", help="extracted netlist, as signoff extract writes it")
    options = parser.parse_args(arguments)

    printed = {}

    def compute():
        result = figures(options.netlist)
        printed.update(result)
        return result

    run("measure.coupling", compute)
    if printed["delta_worst_ff"] > DELTA_LIMIT_FF or abs(printed["forward_ff"]) > FORWARD_LIMIT_FF:
        print(f"measure.coupling: missed, |delta| at most {DELTA_LIMIT_FF:g} fF and |forward| "
              f"at most {FORWARD_LIMIT_FF:g} fF", file=sys.stderr)
        raise SystemExit(2)
    print(f"measure.coupling: met, |delta| at most {DELTA_LIMIT_FF:g} fF and |forward| at most "
          f"{FORWARD_LIMIT_FF:g} fF", file=sys.stderr)


if __name__ == "__main__":
    main()
