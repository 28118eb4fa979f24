"""Net capacitances of an extracted netlist and the balance of a drawn block's differential pairs."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# each pair is (inp side, inn side): inp drives src_p, fold_n, outn and load_n
PAIRS = [("inp", "inn"), ("src_p", "src_n"), ("fold_n", "fold_p"), ("outn", "outp"), ("load_n", "load_p")]

# nets that are mirrored across the centre line without being a pair of the signal path
MIRRORED = [("deg_a", "deg_c")] + [(f"offset{bit}", f"offset{bit}_b") for bit in range(5)]

# the sampler's pairs, each as (inp side, inn side): inp drives intp, and intp's latch device pulls regp
SAMPLER_PAIRS = [("inp", "inn"), ("intp", "intn"), ("regp", "regn"), ("auxp", "auxn"), ("outp", "outn")]

# the steering cells on the left (trim0, trim1) are mirrored by those on the right (trim2, trim3)
SAMPLER_MIRRORED = [("winp", "winn"), ("sink_p", "sink_n"), ("src0", "src2"), ("src1", "src3"),
                    ("trim0", "trim2"), ("trim1", "trim3"), ("x1_bitb", "x3_bitb"), ("x2_bitb", "x4_bitb")]

CELLS = {"rx_ctle": (PAIRS, MIRRORED), "rx_sampler": (SAMPLER_PAIRS, SAMPLER_MIRRORED)}

LIMIT_PERCENT = 3.0


class NetlistError(Exception):
    pass


NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def read_caps(path):
    """capacitance between each pair of nets, keyed by the sorted pair"""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    couplings = defaultdict(float)
    lines = path.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{path}: no .subckt line")

    # continuation lines are joined before the cards are read
    cards = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))

    for number, card in cards:
        if not card[:1].lower() == "c":
            continue
        fields = card.split()
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: unreadable capacitor: {card}")
        try:
            farads = value(fields[3])
        except ValueError:
            raise NetlistError(f"{path}:{number}: unreadable capacitance: {card}") from None
        if farads < 0:
            raise NetlistError(f"{path}:{number}: negative capacitance: {card}")
        a, b = fields[1], fields[2]
        if a != b:
            couplings[tuple(sorted((a, b)))] += farads
    if not couplings:
        raise NetlistError(f"{path}: no capacitors")
    return dict(couplings)


def totals(couplings):
    result = defaultdict(float)
    for (a, b), farads in couplings.items():
        result[a] += farads
        result[b] += farads
    return dict(result)


def mismatch(first, second):
    """difference in % of the mean of the two"""
    mean = (first + second) / 2
    if mean == 0:
        return 0.0
    return abs(first - second) / mean * 100


def mirror_map(pairs=PAIRS, mirrored=MIRRORED):
    mapping = {}
    for a, b in list(pairs) + list(mirrored):
        mapping[a] = b
        mapping[b] = a
    return mapping


def balance(couplings, pairs=PAIRS, mirrored=MIRRORED):
    """one entry for each pair: totals, their mismatch and the coupling to every other net"""
    total = totals(couplings)
    mapping = mirror_map(pairs, mirrored)
    result = []
    for first, second in pairs:
        for net in (first, second):
            if net not in total:
                raise NetlistError(f"net {net} has no capacitance in the netlist")
        others = {}
        neighbours = {b if a == first else a for a, b in couplings if first in (a, b)}
        neighbours |= {mapping.get(b if a == second else a, b if a == second else a)
                       for a, b in couplings if second in (a, b)}
        for other in sorted(neighbours - {first, second}):
            to_first = couplings.get(tuple(sorted((first, other))), 0.0)
            image = mapping.get(other, other)
            to_second = couplings.get(tuple(sorted((second, image))), 0.0)
            others[other] = (image, to_first, to_second)
        result.append({
            "pair": (first, second),
            "total": (total[first], total[second]),
            "mismatch": mismatch(total[first], total[second]),
            "others": others,
        })
    return result


def report(entries, threshold=0.01):
    """text table; couplings under threshold of the pair's mean total are left out"""
    lines = []
    for entry in entries:
        first, second = entry["pair"]
        c1, c2 = entry["total"]
        mean = (c1 + c2) / 2
        lines.append(f"{first:>8} {c1 * 1e15:8.2f} fF  {second:>8} {c2 * 1e15:8.2f} fF  "
                     f"mismatch {entry['mismatch']:5.1f} %")
        worst = 0.0
        for other, (image, to_first, to_second) in entry["others"].items():
            if max(to_first, to_second) < threshold * mean:
                continue
            share = abs(to_first - to_second) / mean * 100 if mean else 0.0
            worst = max(worst, share)
            lines.append(f"    to {other:>10} {to_first * 1e15:7.2f}  to {image:>10} {to_second * 1e15:7.2f} fF"
                         f"  mismatch {mismatch(to_first, to_second):5.1f} %  ({share:.1f} % of total)")
        entry["worst_coupling"] = worst
        lines.append(f"    worst coupling difference {worst:.1f} % of the total")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/rx_ctle.spice")
    parser.add_argument("--all", action="store_true", help="print every net's total")
    parser.add_argument("--check", action="store_true", help=f"exit 1 when a pair is off by over {LIMIT_PERCENT} %%")
    parser.add_argument("--cell", choices=sorted(CELLS), default="rx_ctle", help="the block whose pairs are compared")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("FIRST", "SECOND"),
                        help="a pair to compare in place of the block's own")
    args = parser.parse_args(argv)
    pairs, mirrored = CELLS[args.cell]
    if args.pair:
        pairs, mirrored = [tuple(pair) for pair in args.pair], []
    try:
        couplings = read_caps(args.netlist)
        entries = balance(couplings, pairs, mirrored)
    except NetlistError as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 2

    total = totals(couplings)
    print(f"wiring capacitance {sum(couplings.values()) * 1e15:.1f} fF")
    names = sorted(total) if args.all else sorted(n for n in total if not n.startswith("net_"))
    for name in names:
        print(f"{name:>16} {total[name] * 1e15:9.2f} fF")
    print()
    print(report(entries))
    off = [entry["pair"] for entry in entries if entry["mismatch"] > LIMIT_PERCENT]
    if args.check and off:
        print("over the limit: " + ", ".join("/".join(pair) for pair in off), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
