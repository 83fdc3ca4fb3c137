"""Command bench for a plain deck: benches/NAME.sp on the netlist with the gate resistance put in."""

import argparse
import re
import sys

from kudlna import gate_resistance, rf
from kudlna.trimmed import (BENCHES, FAILED_MEASURE, BenchError, bench_inputs, deck_body, header_params,
                            noise_share_figures, run_ngspice, write_deck)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
POSTS = {"rf": rf.main}


def run(name, sites):
    """The deck run in the bench's folder: the folder, and what the deck printed as NAME = VALUE."""
    header, netlist, folder = bench_inputs(sites)
    deck = folder / f"{name}.sp"
    write_deck(deck, f"kudlna {name} with the gate resistance", header, netlist,
               deck_body(BENCHES / f"{name}.sp"), header_params(header))
    text = run_ngspice(deck)
    failed = FAILED_MEASURE.search(text)
    if failed:
        raise BenchError(f"{deck}: the measure {failed[1] or failed[2]} failed")
    lines = [f"{match[1]} = {match[2]}" for match in map(FIGURE.match, text.splitlines()) if match]
    if name == "noise":
        lines += [f"{figure} = {value:.4f}" for figure, value in noise_share_figures(folder).items()]
    return folder, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.deck")
    parser.add_argument("name", help="the deck benches/NAME.sp")
    parser.add_argument("--post", choices=sorted(POSTS), help="read the deck's files afterwards, as kudlna.rf does")
    gate_resistance.add_sites_argument(parser)
    args = parser.parse_args(argv)
    try:
        _, lines = run(args.name, args.gates)
    except BenchError as error:
        print(f"kudlna.deck: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return POSTS[args.post]([]) if args.post else 0


if __name__ == "__main__":
    sys.exit(main())
