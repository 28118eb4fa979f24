"""Merge the parallel fingers of an extracted netlist into one device each, with m."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from net_caps import value  # noqa: E402

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def cards(text, path):
    """Cards of a SPICE text with their first line numbers, continuation lines joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation line with no card before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.rstrip()))
    return joined


def parse_device(card, path, number):
    """Name, nodes, model and parameters of an X card; the parameters keep their order."""
    fields = card.split()
    first = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    if first < 3:
        raise NetlistError(f"{path}:{number}: unreadable device: {card}")
    parameters = {}
    for field in fields[first:]:
        key, equals, text = field.partition("=")
        if not equals or not key or not text:
            raise NetlistError(f"{path}:{number}: unreadable parameter {field!r}")
        parameters[key.lower()] = text
    return fields[0], fields[1:first - 1], fields[first - 1], parameters


class Group:
    """Fingers of one device: same model, gate, bulk, drain and source in either order, and sizes."""

    def __init__(self, name, nodes, model, parameters):
        self.name, self.nodes, self.model = name, nodes, model
        self.parameters = {key: text for key, text in parameters.items() if key not in JUNCTION + ("m",)}
        self.count = 0.0
        self.junction = dict.fromkeys(JUNCTION, 0.0)

    def add(self, nodes, parameters, path, number):
        try:
            multiple = value(parameters.get("m", "1"))
            areas = {key: value(parameters.get(key, "0")) for key in JUNCTION}
        except ValueError as error:
            raise NetlistError(f"{path}:{number}: unreadable number {error}") from None
        if not multiple > 0:
            raise NetlistError(f"{path}:{number}: m must be positive")

        # a reversed finger brings its source junction to the group's drain
        if nodes[0] != self.nodes[0]:
            areas["ad"], areas["as"] = areas["as"], areas["ad"]
            areas["pd"], areas["ps"] = areas["ps"], areas["pd"]
        for key in JUNCTION:
            self.junction[key] += multiple * areas[key]
        self.count += multiple

    def card(self):
        fields = [self.name, *self.nodes, self.model]
        fields += [f"{key}={text}" for key, text in self.parameters.items()]
        fields += [f"{key}={self.junction[key] / self.count:.6g}" for key in JUNCTION]
        fields.append(f"m={self.count:g}")
        return " ".join(fields)


def key(nodes, model, parameters):
    drain, gate, source, bulk = nodes
    sizes = tuple(sorted((name, text) for name, text in parameters.items() if name not in JUNCTION + ("m",)))
    return model, gate, bulk, frozenset((drain, source)), sizes


def finger(parameters, path, number):
    """Width of one finger and length, in m, from w, ng and l."""
    try:
        fingers = value(parameters.get("ng", "1"))
        return value(parameters["w"]) / fingers, value(parameters["l"])
    except (KeyError, ValueError, ZeroDivisionError):
        raise NetlistError(f"{path}:{number}: a transistor needs a readable w, l and ng") from None


def schematic_names(text, cell, path="schematic"):
    """Name and drain of each transistor of the cell's own subcircuit, keyed as its merged fingers would be."""
    names, inside = {}, False
    for number, card in cards(text, path):
        fields = card.lower().split()
        if fields[:1] == [".subckt"]:
            inside = len(fields) > 1 and fields[1] == cell.lower()
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0].startswith("x"):
            name, nodes, model, parameters = parse_device(card, path, number)
            if model.lower() in MOS_MODELS and len(nodes) == 4:
                width, length = finger(parameters, path, number)
                names.setdefault(named_key(nodes, model.lower(), width, length), (name, nodes[0]))
    if not names:
        raise NetlistError(f"{path}: no transistor in subcircuit {cell}")
    return names


def named_key(nodes, model, width, length):
    drain, gate, source, bulk = nodes
    return model, gate, bulk, frozenset((drain, source)), round(width * 1e9), round(length * 1e9)


def merge(text, path="netlist", names=None):
    """Merged netlist text, with the counts of fingers read, devices written and dummies dropped.
    A merged device whose nets and finger size are those of a transistor in names takes its name and the
    schematic's drain, so that a probe reads the same device the same way round."""
    lines, groups, order = [], {}, []
    read = dropped = 0
    subckt = ends = False
    for number, card in cards(text, path):
        lowered = card.lower()
        if lowered.startswith(".subckt"):
            subckt, groups, order = True, {}, []
        elif lowered.startswith(".ends"):
            if not subckt:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt")
            lines += [group.card() for group in order]
            order = []
            ends = True
        if not lowered.startswith("x"):
            lines.append(card)
            continue

        name, nodes, model, parameters = parse_device(card, path, number)
        if model.lower() not in MOS_MODELS:
            lines.append(card)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{path}:{number}: {model} needs four nodes, has {len(nodes)}")
        read += 1

        # a dummy with every terminal on one net carries no current and no charge
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        found = groups.get(key(nodes, model.lower(), parameters))
        if found is None:
            known = names.get(named_key(nodes, model.lower(), *finger(parameters, path, number))) if names else None
            if known:
                name = known[0]
                drain, gate, source, bulk = nodes
                own = [drain, gate, source, bulk] if drain == known[1] else [source, gate, drain, bulk]
            else:
                own = nodes
            found = Group(name, own, model, parameters)
            groups[key(nodes, model.lower(), parameters)] = found
            order.append(found)
        found.add(nodes, parameters, path, number)

    if not subckt or not ends:
        raise NetlistError(f"{path}: no complete .subckt")
    if read == 0:
        raise NetlistError(f"{path}: no transistor")
    return "\n".join(lines) + "\n", read, len(groups), dropped


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path, help="netlist written by signoff extract")
    parser.add_argument("output", type=Path)
    parser.add_argument("--names", type=Path, metavar="SCHEMATIC",
                        help="schematic netlist whose transistor names the merged devices take, so that probes keep working")
    options = parser.parse_args(arguments)
    try:
        names = None
        for path in [options.netlist] + ([options.names] if options.names else []):
            if not path.is_file():
                raise NetlistError(f"{path}: no such netlist")
        text = options.netlist.read_text()
        if options.names:
            cell = next((card.split()[1] for _, card in cards(text, options.netlist)
                         if card.lower().startswith(".subckt") and len(card.split()) > 1), None)
            if cell is None:
                raise NetlistError(f"{options.netlist}: no complete .subckt")
            names = schematic_names(options.names.read_text(), cell, options.names)
        text, read, written, dropped = merge(text, options.netlist, names)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* generated by tools/merge_fingers.py from {options.netlist}: parallel fingers merged with m\n"
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(header + text)
    print(f"{options.netlist}: {read} transistors as {written} devices, {dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
