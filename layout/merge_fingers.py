# Merge the parallel fingers of an extracted cell
import argparse
import re
import sys
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")
SIZES = ("w", "l")
MOSFET = re.compile(r"(^|__)[np]fet", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"'{text}' is not a number")
    value = float(match[1])
    return value * SCALE[match[2].lower()] if match[2] else value


def logical_lines(text):
    """The file's lines with continuations joined, each with its first line number."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise MergeError(f"line {index}: a continuation follows nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


def schematic_ports(path, cell):
    """Port names of .subckt cell in the schematic, in order."""
    for _, line in logical_lines(Path(path).read_text()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise MergeError(f"{path} has no .subckt {cell}")


class Element:
    """One element line: name, nodes, model and key=value parameters."""

    def __init__(self, number_, line):
        self.line_number = number_
        self.line = line
        words = line.split()
        self.name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        self.parameters = []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise MergeError(f"line {number_}: '{word}' is not key=value")
                self.parameters.append((key, value))
            elif self.parameters:
                raise MergeError(f"line {number_}: '{word}' follows the parameters")
        letter = self.name[0].upper()
        if letter == "X":
            if len(positional) < 2:
                raise MergeError(f"line {number_}: a device needs nodes and a model")
            self.nodes, self.model = positional[:-1], positional[-1]
        elif letter in "CR":
            if len(positional) != 3:
                raise MergeError(f"line {number_}: '{line}' is not NAME NODE NODE VALUE")
            number(positional[2])
            self.nodes, self.model = positional[:2], ""
        else:
            raise MergeError(f"line {number_}: element '{self.name}' is neither a device, a capacitor nor a resistor")

    def value(self, key):
        found = [value for own, value in self.parameters if own.lower() == key]
        return number(found[0]) if found else None

    def is_mosfet(self):
        return self.name[0].upper() == "X" and bool(MOSFET.search(self.model))


class Finger:
    """A MOSFET finger and the key that its parallel fingers share."""

    def __init__(self, element):
        if len(element.nodes) != 4:
            raise MergeError(f"line {element.line_number}: MOSFET {element.name} has {len(element.nodes)} nodes, not 4")
        self.element = element
        self.drain, self.gate, self.source, self.bulk = element.nodes
        self.junction = {}
        for key in JUNCTION + SIZES:
            value = element.value(key)
            if value is None:
                raise MergeError(f"line {element.line_number}: MOSFET {element.name} has no {key}")
            if value < 0 or (key in SIZES and value <= 0):
                raise MergeError(f"line {element.line_number}: MOSFET {element.name} has {key}={value:g}")
            self.junction[key] = value
        for key in ("m", "mult"):
            value = element.value(key)
            if value is not None and value != 1:
                raise MergeError(f"line {element.line_number}: MOSFET {element.name} is already {key}={value:g}; "
                                 "the input must hold single fingers")
        others = tuple(sorted((key.lower(), number(value) if NUMBER.fullmatch(value) else value.lower())
                              for key, value in element.parameters if key.lower() not in JUNCTION + ("m", "mult")))
        self.key = (element.model.lower(), self.gate.lower(), self.bulk.lower(),
                    frozenset((self.drain.lower(), self.source.lower())), others)

    def area_on(self, node, kind):
        """This finger's junction area ('a') or perimeter ('p') on node."""
        total = 0.0
        if self.drain.lower() == node:
            total += self.junction[kind + "d"]
        if self.source.lower() == node:
            total += self.junction[kind + "s"]
        return total


def merged_line(fingers):
    """One instance for parallel fingers, oriented as the first.

    ngspice multiplies ad, as, pd and ps by M as well as the current, so each is
    the fingers' sum on its node divided by k, and every node keeps its junction
    area and perimeter. mult=k lets the kit's mismatch see the whole area.
    """
    first = fingers[0]
    count = len(fingers)
    if count == 1:
        return first.element.line
    drain, source = first.drain.lower(), first.source.lower()
    values = {}
    for kind in ("a", "p"):
        if drain == source:
            for side in "ds":
                values[kind + side] = sum(finger.junction[kind + side] for finger in fingers) / count
        else:
            values[kind + "d"] = sum(finger.area_on(drain, kind) for finger in fingers) / count
            values[kind + "s"] = sum(finger.area_on(source, kind) for finger in fingers) / count
    element = first.element
    words = [element.name, *element.nodes, element.model]
    for key, value in element.parameters:
        words.append(f"{key}={values[key.lower()]:.8g}" if key.lower() in JUNCTION else f"{key}={value}")
    words += [f"M={count}", f"mult={count}"]
    return " ".join(words)


def device_count(ext_path):
    """Devices that Magic found, from its .ext file."""
    text = Path(ext_path).read_text(errors="replace")
    return len(re.findall(r"^device \S+ (?!Ignore|None)", text, re.M))


def merge(cell, fingers_text, ports, ext_devices=None, source="the finger netlist"):
    """The merged netlist of cell, as text, and the MOSFET counts before and after."""
    lines = logical_lines(fingers_text)
    header, elements, ends = None, [], False
    for index, line in lines:
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            if header is not None:
                raise MergeError(f"line {index}: a second .subckt; the input must be one flat cell")
            if len(line.split()) < 2:
                raise MergeError(f"line {index}: .subckt has no name")
            header = [word for word in line.split()[2:] if "=" not in word]
        elif word == ".ends":
            if header is None or ends:
                raise MergeError(f"line {index}: .ends without its .subckt")
            ends = True
        elif word.startswith("."):
            raise MergeError(f"line {index}: unexpected card '{line.split()[0]}'")
        elif header is None or ends:
            raise MergeError(f"line {index}: an element outside the .subckt")
        else:
            elements.append(Element(index, line))
    if header is None or not ends:
        raise MergeError(f"{source} holds no complete .subckt")

    # Check that the drawn ports are the schematic's
    drawn = {port.lower(): port for port in header}
    if len(drawn) != len(header):
        raise MergeError(f"{source} names a port twice: {' '.join(header)}")
    missing = [port for port in ports if port.lower() not in drawn]
    extra = [port for port in header if port.lower() not in {own.lower() for own in ports}]
    if missing or extra:
        raise MergeError(f"{source} has the ports {' '.join(header)}, the schematic {' '.join(ports)}")
    if ext_devices is not None:
        found = sum(1 for element in elements if element.model)
        if found != ext_devices:
            raise MergeError(f"{source} holds {found} devices where Magic found {ext_devices}")

    # Group the parallel fingers, in the order of their first finger
    groups, out = {}, []
    for element in elements:
        if element.is_mosfet():
            finger = Finger(element)
            if finger.key not in groups:
                groups[finger.key] = []
                out.append(groups[finger.key])
            groups[finger.key].append(finger)
        else:
            out.append(element.line)
    out = [merged_line(item) if isinstance(item, list) else item for item in out]
    fingers = sum(len(group) for group in groups.values())
    text = "\n".join([
        f"* {cell}: Magic's finger-by-finger extraction with parallel fingers merged",
        f"* {fingers} MOSFET fingers in {len(groups)} instances of M=k mult=k; ad, as, pd and ps are the",
        "* fingers' sums on each node divided by k, since ngspice multiplies them by M",
        f".subckt {cell} {' '.join(ports)}",
        *out,
        f".ends {cell}",
        "",
    ])
    return text, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOSFET fingers of an extracted cell")
    parser.add_argument("cell")
    parser.add_argument("fingers", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--ext", type=Path, help="Magic's .ext file, to check that no device was lost")
    args = parser.parse_args(argv)
    try:
        if not args.fingers.is_file():
            raise MergeError(f"{args.fingers} does not exist")
        ports = schematic_ports(args.schematic, args.cell)
        ext_devices = device_count(args.ext) if args.ext else None
        text, fingers, merged = merge(args.cell, args.fingers.read_text(), ports, ext_devices, str(args.fingers))
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"merge_fingers: {args.cell}: {fingers} MOSFET fingers merged into {merged} instances, wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
