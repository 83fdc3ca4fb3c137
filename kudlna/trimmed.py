"""Command bench `trimmed`: production trim in ngspice, then the RF decks at the trimmed code."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from kudlna import gate_resistance, noise_shares, rf, trim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

TRIM_TEMP = 27
TRIM_VDD = 1.8

ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
    r"^Undefined parameter|^Too (few|many) parameters for subcircuit",
    re.M,
)
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)")
TRIM_LINE = re.compile(r"^trim code (\S+) current (\S+) mA$")


class BenchError(RuntimeError):
    pass


DUT_LINE = re.compile(r"(?i)^(xdut\S*\s.*\s)kudlna\s*$")


def deck_body(path, top=None):
    """A bench deck less its title and .end, with its includes made absolute.

    With top, the deck's kudlna instances become that subcircuit instead.
    """
    lines = Path(path).read_text().split("\n")[1:]
    body = []
    swapped = 0
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            line = f'.include "{(Path(path).parent / match[1]).resolve()}"'
        if top and DUT_LINE.match(line):
            line = DUT_LINE.sub(rf"\g<1>{top}", line)
            swapped += 1
        body.append(line)
    if top and not swapped:
        raise BenchError(f"{path}: no xdut instance of kudlna to replace with {top}")
    return "\n".join(body)


def header_params(header):
    """The header's .param lines, which must come after a deck's own defaults to win."""
    return [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param")]


def write_deck(path, title, header, netlist, body, tail):
    text = f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n"
    text += "\n".join(tail) + "\n.end\n"
    Path(path).write_text(text)


def run_ngspice(deck, minutes=20):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{deck}: ngspice exit code {done.returncode}, see {log}")
    errors = ERROR_LINE.search(text)
    if errors:
        line = text[errors.start():].split("\n", 1)[0]
        raise BenchError(f"{deck}: ngspice printed '{line.strip()}', see {log}")
    return text


def run_bench(deck_folder, name, header, netlist, code, params=(), note=""):
    """benches/NAME.sp at a trim code in deck_folder: the deck written and ngspice's output."""
    deck = Path(deck_folder) / f"{name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    tail = header_params(header) + [f".param code={code}", *params]
    write_deck(deck, f"kudlna {name} at code {code}{note}", header, netlist, deck_body(BENCHES / f"{name}.sp"), tail)
    return deck, run_ngspice(deck)


def figures(text, names, source):
    failed = {(match[1] or match[2]).lower() for match in FAILED_MEASURE.finditer(text)}
    found = {}
    for name in names:
        if name.lower() in failed:
            raise BenchError(f"{source}: the measure {name} failed")
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if not values:
            raise BenchError(f"{source}: no value of {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise BenchError(f"{source}: {name} = {values[-1]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is {value}")
        found[name] = value
    return found


class NgspiceTester:
    """Supply current at 27 C and 1.8 V, one ngspice run for each code asked."""

    def __init__(self, folder, header, netlist, top=None):
        self.folder = Path(folder)
        self.header, self.netlist = header, netlist
        self.top = top

    def __call__(self, code):
        deck = self.folder / f"trim_code{code}.sp"
        tail = header_params(self.header) + [f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}", f".param code={code}"]
        write_deck(deck, f"kudlna trim at code {code}", self.header, self.netlist, deck_body(BENCHES / "trim.sp", self.top), tail)
        text = run_ngspice(deck)

        answers = []
        for line in text.split("\n"):
            if not line.startswith("trim code"):
                continue
            match = TRIM_LINE.match(line.strip())
            try:
                answers.append((int(match[1]), float(match[2])))
            except (TypeError, ValueError):
                raise BenchError(f"{deck}: unreadable line {line!r}") from None
        if not answers:
            raise BenchError(f"{deck}: no current was printed for code {code}")
        if len(answers) > 1:
            raise BenchError(f"{deck}: {len(answers)} currents were printed for code {code}")
        return answers[0]


def bench_inputs(sites):
    """Header, netlist and run folder of a command bench, with the sites' gate resistance in the netlist.

    The inserted resistances are printed as figures.
    """
    try:
        header, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "DIR"))
        netlist, lines = gate_resistance.bench_netlist(sites=sites)
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set (run under signoff)") from None
    except gate_resistance.GateResistanceError as error:
        raise BenchError(str(error)) from None
    print("\n".join(lines))
    return header, netlist, Path(folder)


def noise_share_figures(folder):
    """The noise deck's shares of the output noise by block, from the raw file that it wrote in folder."""
    try:
        return noise_shares.figures(Path(folder) / noise_shares.RAW_FILE)
    except noise_shares.NoiseShareError as error:
        raise BenchError(str(error)) from None


def rf_decks(folder, header, netlist, code):
    values = {}
    for name, wanted in (("noise", ["nf_max_db", "nf_2g44_db"]), ("rf_tran", ["tran_gain_db", "idd_ma"])):
        deck, text = run_bench(folder / name, name, header, netlist, code)
        values |= figures(text, wanted, deck)
    values |= noise_share_figures(folder / "noise")

    deck, _ = run_bench(folder / "sp", "sp", header, netlist, code)
    try:
        values |= rf.band_figures(rf.read_touchstone(deck.parent / "band.s2p"))
        networks = {name: rf.read_touchstone(deck.parent / f"{name}.s2p") for name in ("module", "core")}
    except ValueError as error:
        raise BenchError(f"{deck}: {error}") from None
    for name, network in networks.items():
        values[f"mu_{name}_min"] = rf.mu_min({name: network})
    values["mu_min"] = rf.mu_min(networks)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.trimmed")
    parser.add_argument("--trim-only", action="store_true", help="trim and print the trim figures only")
    gate_resistance.add_sites_argument(parser)
    args = parser.parse_args(argv)

    try:
        header, netlist, folder = bench_inputs(args.gates)
        result = trim.search(NgspiceTester(folder, header, netlist))
        print(result.report(), file=sys.stderr)
        print(f"code = {result.code}")
        print(f"idd_trim_ma = {result.current_ma:.4f}")
        print(f"trim_error_pct = {abs(result.error_pct):.3f}")
        print(f"trim_measurements = {result.measurements}")
        if args.trim_only:
            return 0
        for name, value in rf_decks(folder, header, netlist, result.code).items():
            print(f"{name} = {value:.4f}")
    except (BenchError, trim.TrimError) as error:
        print(f"kudlna.trimmed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
