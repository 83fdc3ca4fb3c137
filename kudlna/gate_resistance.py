"""Gate resistance of a drawn MOSFET, and the netlist rewrite that puts it in front of the gate."""

import argparse
import os
import re
from dataclasses import dataclass
from pathlib import Path

TECH_FILE = "sky130A/libs.tech/magic/sky130A.tech"

# The kit's generator contacts every finger at both ends, except that below
# this gate length a multi-finger device gets one contact a finger, at the top
# and bottom in turn (min_allc in the kit's sky130A.tcl).
MIN_ALL_CONTACT_LENGTH_UM = 0.26

# extraction variants of the tech file by the corner's resistor setting
VARIANTS = {"typical": "()", "high": "(hrhc)", "low": "(lrlc)"}
# signoff's SIGNOFF_RES
RES_NAMES = {"typ": "typical", "high": "high", "low": "low"}


class GateResistanceError(ValueError):
    pass


@dataclass(frozen=True)
class PolyFigures:
    sheet_ohm: float
    contact_ohm: float


@dataclass(frozen=True)
class Site:
    """Where a device's fingers sit: the cell, and a net on their source or drain."""

    name: str
    cell: str
    channel_net: str


@dataclass(frozen=True)
class Drawing:
    """A device as its schematic gives it: finger count, finger width and length."""

    fingers: int
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Inserted:
    site: Site
    gate_net: str
    fingers: int
    width_um: float
    length_um: float
    ends: int
    resistance_ohm: float


# The devices whose gate poly goes into the netlists, by the schematic
# instance that gives their drawing. M2's 17 ohm (40 fingers of 5 um) moved
# S21 at 2.44 GHz by 0.07 dB and S11 by 0.4 dB at tt, so the cascode is one.
DEVICES = {
    "m1": ("lna_cascode", "xm1"),
    "m2": ("lna_cascode", "xm2"),
    "stage2": ("lna_fb", "xmn"),
}

CELLS = Path(__file__).resolve().parent.parent / "cells"


def parse_sites(text):
    """Sites from a configuration's list, NAME=CELL:NET with commas between them."""
    sites = []
    for item in text.split(","):
        match = re.fullmatch(r"\s*(\w+)=(\w+):(\w+)\s*", item)
        if not match:
            raise GateResistanceError(f"{item.strip()!r} is not NAME=CELL:NET")
        if match[1] not in DEVICES:
            raise GateResistanceError(f"no device {match[1]!r}: the devices are {', '.join(DEVICES)}")
        sites.append(Site(match[1], match[2], match[3]))
    names = [site.name for site in sites]
    if len(set(names)) != len(names):
        raise GateResistanceError(f"a device is named twice in {text!r}")
    return tuple(sites)


def add_sites_argument(parser):
    parser.add_argument("--gates", required=True, type=_sites_type,
                        help="the devices whose gate resistance goes in, NAME=CELL:NET with commas "
                             "(the cell that holds the fingers and a net on their source or drain)")


def _sites_type(text):
    try:
        return parse_sites(text)
    except GateResistanceError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def schematic_drawing(name, cells=CELLS):
    """A device's fingers as its schematic instance gives them (w, l and nf)."""
    block, instance = DEVICES[name]
    path = Path(cells) / f"{block}.sp"
    try:
        lines = _logical_lines(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise GateResistanceError(f"{path}: unreadable ({error})") from None
    start, end = _subckt_span(lines, block)
    found = [line for line in lines[start + 1:end] if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise GateResistanceError(f"{path}: {len(found)} instances {instance} in {block}")
    device = _device_fields(found[0])
    if device is None:
        raise GateResistanceError(f"{path}: {instance} is not a four-terminal device")
    try:
        return Drawing(*_finger_size(device[3], found[0]))
    except GateResistanceError as error:
        raise GateResistanceError(f"{path}: {error}") from None


def schematic_drawings(sites, cells=CELLS):
    return {site.name: schematic_drawing(site.name, cells) for site in sites}


def tech_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GateResistanceError("PDK_ROOT is not set, so the kit's Magic technology file cannot be read")
    return Path(root) / TECH_FILE


def poly_figures(path=None, res="typical"):
    """Poly sheet resistance and one poly contact, from the extract section of Magic's tech file."""
    if res not in VARIANTS:
        raise GateResistanceError(f"resistor corner {res!r} is not one of {', '.join(VARIANTS)}")
    path = Path(path) if path else tech_path()
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise GateResistanceError(f"{path}: unreadable ({error})") from None

    wanted = VARIANTS[res]
    in_extract = False
    variants = None
    sheet = contact = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if line[0] not in " \t":
            if fields[0] == "extract":
                in_extract = True
                continue
            if fields[0] == "end" and in_extract:
                break
            if fields[0] != "variants":
                continue
        if not in_extract:
            continue
        if fields[0] == "variants":
            variants = set("".join(fields[1:]).replace("),(", ") (").split())
            continue
        if variants is None or (wanted not in variants and "*" not in variants):
            continue
        if fields[0] == "resist" and len(fields) >= 3 and fields[1] == "(allpolynonres)/active":
            sheet = _milliohm(fields[2], path, line)
        elif fields[0] == "contact" and len(fields) >= 3 and "pc" in fields[1].split(","):
            contact = _milliohm(fields[2], path, line)

    if sheet is None or contact is None:
        raise GateResistanceError(f"{path}: no poly sheet or poly contact resistance for the {wanted} variant")
    return PolyFigures(sheet, contact)


def _milliohm(text, path, line):
    try:
        value = float(text) / 1000
    except ValueError:
        raise GateResistanceError(f"{path}: unreadable resistance in {line.strip()!r}") from None
    if not value > 0:
        raise GateResistanceError(f"{path}: resistance not positive in {line.strip()!r}")
    return value


def contacted_ends(fingers, length_um):
    return 1 if fingers > 1 and length_um < MIN_ALL_CONTACT_LENGTH_UM else 2


def gate_resistance(fingers, width_um, length_um, ends, poly):
    """Fingers in parallel, each a distributed poly line fed at one end or both.

    The poly under the channel is Rsh W / L. Fed at one end, its distributed
    resistance seen at the gate is a third of that; fed at both, a twelfth.
    Each end's contact is in series, and two ends put two in parallel.
    """
    if fingers < 1 or width_um <= 0 or length_um <= 0:
        raise GateResistanceError(f"no gate resistance for {fingers} fingers of {width_um} x {length_um} um")
    if ends not in (1, 2):
        raise GateResistanceError(f"a finger is contacted at one end or two, not {ends}")
    squares = width_um / length_um
    finger_ohm = poly.sheet_ohm * squares / (3 if ends == 1 else 12) + poly.contact_ohm / ends
    return finger_ohm / fingers


# Netlist rewrite

def _logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


PARAMETER = re.compile(r"^(\w+)=([^=\s]+)$")


def _device_fields(line):
    """Name, nodes, model and parameters of an X line of a four-terminal MOSFET."""
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) != 6:
        return None
    params = {}
    for field in fields[len(positional):]:
        match = PARAMETER.match(field)
        if not match:
            raise GateResistanceError(f"unreadable parameter {field!r} in {line.strip()!r}")
        params[match[1].lower()] = match[2]
    if len(positional) + len(params) != len(fields):
        raise GateResistanceError(f"parameters before nodes in {line.strip()!r}")
    return positional[0], positional[1:5], positional[5], params


def _number(params, key, line, default=None):
    if key not in params:
        if default is None:
            raise GateResistanceError(f"no {key}= in {line.strip()!r}")
        return default
    try:
        return float(params[key])
    except ValueError:
        raise GateResistanceError(f"{key}={params[key]} is not a plain number in {line.strip()!r}") from None


def _finger_size(params, line):
    """Finger count, finger width and length of a MOSFET line's parameters."""
    count = _number(params, "nf", line, default=1)
    if count < 1 or count != int(count):
        raise GateResistanceError(f"nf={params['nf']} in {line.strip()!r}")
    return int(count), _number(params, "w", line) / count, _number(params, "l", line)


MODEL = "sky130_fd_pr__nfet_01v8"


def rewrite(text, poly, sites, drawings, model=MODEL):
    """The netlist with each site's finger gates moved behind its gate resistance.

    A site's fingers are the MOSFETs of its cell whose source or drain is on
    its channel net, and they must be the fingers that its schematic draws.
    Their gates must share one net, which stays the cell's and reaches them
    through one resistor to a new net.
    """
    lines = _logical_lines(text)
    inserted = []
    for site in sites:
        lines, found = _rewrite_site(lines, site, poly, drawings[site.name], model)
        inserted.append(found)
    return "\n".join(lines) + "\n", inserted


def _subckt_span(lines, cell):
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise GateResistanceError(f"{len(starts)} definitions of subcircuit {cell}")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise GateResistanceError(f"subcircuit {cell} has no .ends")
    if any(lines[index].split()[:1] and lines[index].split()[0].lower() == ".subckt"
           for index in range(start + 1, end)):
        raise GateResistanceError(f"subcircuit {cell} holds another .subckt before its .ends")
    return start, end


def _fingers(lines, start, end, site, model):
    """The site's fingers (line index, gate, count, finger width, length) and every net of the cell."""
    channel = site.channel_net.lower()
    nets = set()
    fingers = []
    for index in range(start + 1, end):
        line = lines[index]
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        nets.update(word.lower() for word in line.split()[1:] if "=" not in word)
        if not line.lstrip().lower().startswith("x"):
            continue
        device = _device_fields(line)
        if device is None and model in line.lower().split():
            raise GateResistanceError(f"a {model} without four nodes in {line.strip()!r}")
        if device is None or device[2].lower() != model:
            continue
        _, nodes, _, params = device
        if channel not in (nodes[0].lower(), nodes[2].lower()):
            continue
        fingers.append((index, nodes[1], *_finger_size(params, line)))

    if not fingers:
        raise GateResistanceError(f"no {model} in {site.cell} has a source or drain on {site.channel_net}")
    widths = {round(finger[3], 6) for finger in fingers}
    lengths = {round(finger[4], 6) for finger in fingers}
    if len(widths) != 1 or len(lengths) != 1:
        raise GateResistanceError(f"{site.name}'s fingers in {site.cell} differ in width or length")
    gates = {finger[1].lower() for finger in fingers}
    if len(gates) != 1:
        raise GateResistanceError(f"{site.name}'s fingers in {site.cell} have gates on {', '.join(sorted(gates))}")
    return fingers, nets


def _drawn(site, fingers, drawing, poly):
    """Finger count, finger width, length, contacted ends and gate resistance, held to the schematic's."""
    count = sum(finger[2] for finger in fingers)
    width, length = fingers[0][3], fingers[0][4]
    if (count, round(width, 4), round(length, 4)) != \
            (drawing.fingers, round(drawing.width_um, 4), round(drawing.length_um, 4)):
        raise GateResistanceError(
            f"{site.name} in {site.cell} has {count} fingers of {width:g} x {length:g} um, "
            f"its schematic {drawing.fingers} of {drawing.width_um:g} x {drawing.length_um:g} um")
    ends = contacted_ends(count, length)
    return count, width, length, ends, gate_resistance(count, width, length, ends, poly)


def _rewrite_site(lines, site, poly, drawing, model):
    start, end = _subckt_span(lines, site.cell)
    fingers, nets = _fingers(lines, start, end, site, model)

    gate = fingers[0][1]
    behind = f"{gate}_{site.name}_poly"
    resistor = f"r{site.name}_poly"
    names = {line.split()[0].lower() for line in lines[start:end] if line.split()}
    if behind.lower() in nets or resistor in names:
        raise GateResistanceError(f"{site.cell} already holds {behind} or {resistor}")

    count, width, length, ends, ohm = _drawn(site, fingers, drawing, poly)
    ohm = float(f"{ohm:.6g}")

    lines = list(lines)
    for index, *_ in fingers:
        fields = lines[index].split()
        fields[2] = behind
        lines[index] = " ".join(fields)
    lines.insert(end, f"{resistor} {gate} {behind} {ohm:g}")
    return lines, Inserted(site, gate, count, width, length, ends, ohm)


def check(text, poly, sites, drawings, model=MODEL):
    """A rewritten netlist's gate resistance at each site, read back and held to the schematic's drawing."""
    lines = _logical_lines(text)
    found = []
    for site in sites:
        start, end = _subckt_span(lines, site.cell)
        fingers, _ = _fingers(lines, start, end, site, model)
        behind = fingers[0][1].lower()

        resistors = []
        for index in range(start + 1, end):
            fields = lines[index].split()
            if fields and fields[0].lower().startswith("r") and len(fields) >= 4 and behind in \
                    (fields[1].lower(), fields[2].lower()):
                resistors.append(fields)
        if len(resistors) != 1:
            raise GateResistanceError(f"{site.name}'s finger gates ({behind}) in {site.cell} reach the cell through "
                                      f"{len(resistors)} resistors, not one: the gate resistance is missing")
        fields = resistors[0]
        gate = fields[2] if fields[1].lower() == behind else fields[1]
        try:
            ohm = float(fields[3])
        except ValueError:
            raise GateResistanceError(f"unreadable resistance in {' '.join(fields)!r}") from None

        count, width, length, ends, drawn = _drawn(site, fingers, drawings[site.name], poly)
        outside = _outside(lines, start, end, gate, width, length, model)
        if outside:
            raise GateResistanceError(f"{len(outside)} fingers of {site.name}'s size in {site.cell} are still gated "
                                      f"by {gate}, outside its gate resistance: {', '.join(outside)}")
        if abs(ohm - drawn) > 1e-4 * drawn:
            raise GateResistanceError(f"{site.name}'s gate resistance in {site.cell} is {ohm:.4g} ohm, "
                                      f"the drawing gives {drawn:.4g} ohm")
        found.append(Inserted(site, gate, count, width, length, ends, ohm))
    return found


def _outside(lines, start, end, gate, width, length, model):
    """Devices of the model with a finger of this size whose gate is still on the given net."""
    names = []
    for line in lines[start + 1:end]:
        if not line.lstrip().lower().startswith("x"):
            continue
        device = _device_fields(line)
        if device is None or device[2].lower() != model or device[1][1].lower() != gate.lower():
            continue
        _, finger_width, finger_length = _finger_size(device[3], line)
        if round(finger_width, 4) == round(width, 4) and round(finger_length, 4) == round(length, 4):
            names.append(device[0])
    return names


def rewrite_file(source, target, sites, res="typical", cells=CELLS):
    """Rewrites source into target and reads the result back before it is used."""
    poly = poly_figures(res=res)
    drawings = schematic_drawings(sites, cells)
    text, inserted = rewrite(Path(source).read_text(), poly, sites, drawings)
    check(text, poly, sites, drawings)
    Path(target).write_text(text)
    return inserted


def bench_netlist(sites, environ=os.environ, cells=CELLS):
    """The netlist that signoff hands a command bench, rewritten into its run folder.

    Returns the new netlist's path and lines of figures (one a site) for the
    bench to print.
    """
    if not sites:
        raise GateResistanceError("no device is named for the gate resistance")
    try:
        source, folder = Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"])
        res = environ["SIGNOFF_RES"]
    except KeyError as missing:
        raise GateResistanceError(f"{missing.args[0]} is not set (run under signoff)") from None
    if res not in RES_NAMES:
        raise GateResistanceError(f"SIGNOFF_RES is {res!r}, not one of {', '.join(RES_NAMES)}")
    target = folder / f"{source.stem}_gate_resistance{source.suffix}"
    inserted = rewrite_file(source, target, sites, RES_NAMES[res], cells)
    return target, [f"{found.site.name}_gate_ohm = {found.resistance_ohm:g}" for found in inserted]
