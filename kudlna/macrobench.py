"""Command bench `macro`: the extracted macro trimmed as in production, then its S-parameters at that code."""

import argparse
import sys

from kudlna import gate_resistance, rf, trim
from kudlna.trimmed import BenchError, NgspiceTester, bench_inputs, run_bench

# cells/kudlna.sp: the macro and the coils, with kudlna's pins
TOP = "kudlna_macro_top"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kudlna.macrobench")
    gate_resistance.add_sites_argument(parser)
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = bench_inputs(args.gates)
        result = trim.search(NgspiceTester(folder, header, netlist, top=TOP))
        print(result.report(), file=sys.stderr)
        print(f"code = {result.code}")
        print(f"idd_trim_ma = {result.current_ma:.4f}")

        deck, _ = run_bench(folder / "macro", "macro", header, netlist, result.code)
        try:
            figures = rf.band_figures(rf.read_touchstone(deck.parent / "band.s2p"))
        except ValueError as error:
            raise BenchError(f"{deck}: {error}") from None
        print(f"gain_2g44_db = {figures['s21_2g44_db']:.4f}")
        print(f"s21_min_db = {figures['s21_min_db']:.4f}")
        print(f"s11_max_db = {figures['s11_max_db']:.4f}")
    except (BenchError, trim.TrimError) as error:
        print(f"kudlna.macrobench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
