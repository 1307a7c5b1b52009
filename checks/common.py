# Shared readers for the own checks

import pathlib
import re
import sys
from dataclasses import dataclass
from fractions import Fraction

PASS = 0
FAIL = 1
UNCHECKABLE = 2


class Uncheckable(Exception):
    pass


def run(check, name, body):
    # Count any exception as input that cannot be checked, so that a crash
    # ends in FAIL and exit 2 rather than in a pass.
    try:
        problems, facts = body()
    except Uncheckable as error:
        print(f"{check} {name}: FAIL {error}")
        return UNCHECKABLE
    except Exception as error:
        print(f"{check} {name}: FAIL cannot check: {type(error).__name__}: {error}")
        return UNCHECKABLE
    if problems:
        print(f"{check} {name}: FAIL {'; '.join(problems)}")
        return FAIL
    print(f"{check} {name}: pass ({facts})")
    return PASS


def main(check, name, body):
    sys.stdout.reconfigure(line_buffering=True)
    sys.exit(run(check, name, body))


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise Uncheckable(f"no {what} {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Uncheckable(f"cannot read {what} {path}: {error}")
    if not text.strip():
        raise Uncheckable(f"{what} {path} is empty")
    return text


def group_rows(items, y_of, x_of):
    """Items grouped by exact y, rows from the bottom, each row sorted by x."""
    rows = {}
    for item in items:
        rows.setdefault(y_of(item), []).append(item)
    return [(y, sorted(rows[y], key=x_of)) for y in sorted(rows)]


def um(value, places=3):
    return f"{float(value):.{places}f}"


# Magic extraction

EXT_TOKEN = re.compile(r'"[^"]*"|\S+')
INTEGER = re.compile(r"^-?\d+$")


@dataclass
class Terminal:
    net: str
    length: int
    attributes: str


@dataclass
class Device:
    line: int
    kind: str
    model: str
    x: int
    y: int
    parameters: list
    substrate: str
    terminals: list


def quoted(token):
    return len(token) >= 2 and token[0] == '"' and token[-1] == '"'


def parse_device(text, number, path):
    tokens = EXT_TOKEN.findall(text)

    def garbled(reason):
        return Uncheckable(f"{path} line {number}: {reason}: {text.strip()}")

    # read kind, model and corners
    if len(tokens) < 8:
        raise garbled("device line too short")
    kind, model = tokens[1], tokens[2]
    if quoted(kind) or quoted(model):
        raise garbled("no device kind and model")
    corners = tokens[3:7]
    if not all(INTEGER.match(token) for token in corners):
        raise garbled("corner is not an integer")

    # read parameters up to the substrate
    index = 7
    parameters = []
    while index < len(tokens) and not quoted(tokens[index]):
        parameters.append(tokens[index])
        index += 1
    if index == len(tokens):
        raise garbled("no substrate net")
    substrate = tokens[index].strip('"')
    index += 1

    # read terminals as net, length, attributes
    rest = tokens[index:]
    if len(rest) % 3 != 0:
        raise garbled("terminals are not net, length, attributes")
    terminals = []
    for start in range(0, len(rest), 3):
        net, length, attributes = rest[start:start + 3]
        if not quoted(net) or not INTEGER.match(length) or quoted(attributes):
            raise garbled("terminals are not net, length, attributes")
        terminals.append(Terminal(net.strip('"'), int(length), attributes))
    return Device(number, kind, model, int(corners[0]), int(corners[1]), parameters, substrate, terminals)


def read_ext(path):
    """Devices of a Magic .ext file and its length unit in um."""
    text = read_text(path, "extraction")
    unit = None
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("scale"):
            fields = line.split()
            try:
                if len(fields) != 4:
                    raise ValueError
                unit = Fraction(fields[3]) / 100
            except (ValueError, ZeroDivisionError):
                raise Uncheckable(f"{path} line {number}: scale line does not parse: {line.strip()}")
        elif line.startswith("device"):
            devices.append(parse_device(line, number, path))
    if unit is None or unit <= 0:
        raise Uncheckable(f"{path} has no scale line")
    if not devices:
        raise Uncheckable(f"{path} has no device lines")
    return devices, unit


# Magic layout

@dataclass
class Use:
    line: int
    cell: str
    instance: str
    transform: tuple = None
    box: tuple = None


def integers(fields, count, path, number, text):
    if len(fields) != count or not all(INTEGER.match(field) for field in fields):
        raise Uncheckable(f"{path} line {number}: expected {count} integers: {text.strip()}")
    return tuple(int(field) for field in fields)


def read_mag_uses(path):
    """Every use of a Magic .mag file and the file's unit in um."""
    text = read_text(path, "layout")
    lines = text.splitlines()
    if lines[0].strip() != "magic":
        raise Uncheckable(f"{path} does not begin with 'magic'")
    # Magic ends every .mag with this line; without it the file was cut short
    if [line for line in lines if line.strip()][-1].strip() != "<< end >>":
        raise Uncheckable(f"{path} has no '<< end >>' line")

    unit = Fraction(1, 100)
    uses = []
    current = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "magscale":
            numerator, denominator = integers(fields[1:], 2, path, number, line)
            if numerator <= 0 or denominator <= 0:
                raise Uncheckable(f"{path} line {number}: magscale is not positive: {line.strip()}")
            unit = Fraction(numerator, denominator) / 100
        elif keyword == "use":
            if len(fields) < 3:
                raise Uncheckable(f"{path} line {number}: use without cell and instance: {line.strip()}")
            current = Use(number, fields[1], fields[2])
            uses.append(current)
        elif current is not None and keyword == "transform":
            current.transform = integers(fields[1:], 6, path, number, line)
        elif current is not None and keyword == "box":
            current.box = integers(fields[1:], 4, path, number, line)
        elif current is not None and keyword == "array":
            raise Uncheckable(f"{path} line {number}: arrayed use {current.instance} is not handled")
        elif current is not None and keyword == "timestamp":
            continue
        else:
            current = None

    # require a transform and box per use
    for use in uses:
        if use.transform is None or use.box is None:
            raise Uncheckable(f"{path} line {use.line}: use {use.instance} has no transform or box")
    return uses, unit


# GDS

def read_layout(path):
    """Layout of a GDS file and its top cell, or Uncheckable."""
    # Import klayout here, so that the text checks run without it.
    from ferntile.layout import LayoutError, read_gds

    try:
        return read_gds(path)
    except LayoutError as error:
        raise Uncheckable(str(error)) from None


class FlatCell:
    """One cell of a GDS file, read whole, with its layers merged on demand."""

    def __init__(self, path, cell_name):
        from ferntile import layout as gds

        self.gds = gds
        self.layout, top = read_layout(path)
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise Uncheckable(f"no cell {cell_name} in {path} (top cells: {top.name})")
        if self.cell.bbox().empty():
            raise Uncheckable(f"cell {cell_name} in {path} has no shapes")
        self.dbu = self.layout.dbu

    def region(self, name):
        return self.gds.region(self.layout, self.cell, name)

    def texts(self, name):
        return self.gds.texts(self.layout, self.cell, name)

    def um(self, value):
        return value * self.dbu

    def dbu_of(self, value):
        return round(value / self.dbu)
