"""The macro's size and pins from its LEF abstract, for the datasheet and the README."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)  # (layer, x1, y1, x2, y2) in um

    def edge(self, width, height, tolerance=0.01):
        """The edges of the macro that the pin's shapes touch, as one word each."""
        edges = []
        for _, x1, y1, x2, y2 in self.shapes:
            for name, touches in (("left", x1 <= tolerance), ("right", x2 >= width - tolerance),
                                  ("bottom", y1 <= tolerance), ("top", y2 >= height - tolerance)):
                if touches and name not in edges:
                    edges.append(name)
        return edges


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise LefError(f"{where}: {text!r} is not a number") from None


def read_lef(path):
    """The one MACRO of a LEF file: its name, size and each pin's direction, use and shapes."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: unreadable ({error})") from None

    macros = []
    macro = pin = layer = None
    in_port = in_obs = False
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        fields = line.replace(";", " ; ").split()
        if not fields or fields[0].startswith("#"):
            continue
        keyword = fields[0]
        if keyword in ("MACRO", "PIN") and len(fields) < 2:
            raise LefError(f"{where}: {keyword} without a name")
        if keyword == "MACRO":
            if macro is not None:
                raise LefError(f"{where}: a MACRO inside {macro.name}")
            macro = Macro(fields[1], None, None, {})
        elif macro is None:
            continue
        elif keyword == "SIZE":
            if len(fields) < 5 or fields[2] != "BY":
                raise LefError(f"{where}: unreadable SIZE")
            macro.width, macro.height = _number(fields[1], where), _number(fields[3], where)
        elif keyword == "PIN":
            pin = Pin(fields[1])
            if pin.name in macro.pins:
                raise LefError(f"{where}: pin {pin.name} twice")
        elif keyword == "OBS":
            in_obs = True
        elif keyword == "PORT":
            if pin is None:
                raise LefError(f"{where}: PORT outside a PIN")
            in_port = True
        elif keyword == "DIRECTION" and pin is not None:
            pin.direction = fields[1]
        elif keyword == "USE" and pin is not None:
            pin.use = fields[1]
        elif keyword == "LAYER" and (in_port or in_obs):
            layer = fields[1]
        elif keyword == "RECT" and in_port:
            if layer is None or len(fields) < 6:
                raise LefError(f"{where}: unreadable RECT")
            x1, y1, x2, y2 = (_number(text, where) for text in fields[1:5])
            pin.shapes.append((layer, x1, y1, x2, y2))
        elif keyword == "END":
            name = fields[1] if len(fields) > 1 else None
            if in_port and name is None:
                in_port, layer = False, None
            elif in_obs and name is None:
                in_obs, layer = False, None
            elif pin is not None and name == pin.name:
                if not pin.shapes:
                    raise LefError(f"{where}: pin {pin.name} has no shape")
                macro.pins[pin.name] = pin
                pin = None
            elif name == macro.name:
                macros.append(macro)
                macro = None
    if macro is not None or pin is not None:
        raise LefError(f"{path}: the file ends inside a MACRO")
    if len(macros) != 1:
        raise LefError(f"{path}: {len(macros)} macros, expected one")
    found = macros[0]
    if found.width is None or not found.width > 0 or not found.height > 0:
        raise LefError(f"{path}: {found.name} has no size")
    if not found.pins:
        raise LefError(f"{path}: {found.name} has no pin")
    return found


def pin_table(macro):
    """Markdown lines: one row a pin shape, with its layer, place and edge."""
    lines = ["| pin | direction | use | layer | x1, y1 - x2, y2 (um) | edge |", "|---|---|---|---|---|---|"]
    for pin in macro.pins.values():
        edges = pin.edge(macro.width, macro.height)
        for layer, x1, y1, x2, y2 in pin.shapes:
            lines.append(f"| {pin.name} | {pin.direction.lower()} | {pin.use.lower()} | {layer} "
                         f"| {x1:.2f}, {y1:.2f} - {x2:.2f}, {y2:.2f} | {', '.join(edges) or 'none'} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.lef")
    parser.add_argument("lef")
    args = parser.parse_args(argv)
    try:
        macro = read_lef(args.lef)
    except LefError as error:
        print(f"kudlna.lef: {error}", file=sys.stderr)
        return 1
    print(f"{macro.name}: {macro.width:.2f} x {macro.height:.2f} um")
    print("\n".join(pin_table(macro)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
