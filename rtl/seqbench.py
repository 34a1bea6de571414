#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
N_WAKE_VALUES = (6, 3, 4, 9)

# bench top, its files besides the RTL, the figure it prints
BENCHES = (
    ("sequencer_tb", ["rtl/sequencer_tb.sv", "rtl/sequencer_model.sv"], "failures"),
    ("sequencer_reset_tb", ["rtl/sequencer_reset_tb.sv"], "unknown_outputs"),
)


class BenchError(Exception):
    pass


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"no cell model {path}")
    return files


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def simulate(top, sources, name, n_wake, rtl, folder):
    image = folder / f"{top}_{n_wake}.vvp"
    files = [ROOT / source for source in sources] + [rtl] + cell_models()
    run(["iverilog", "-g2012", "-P", f"{top}.N_WAKE={n_wake}", "-s", top, "-o", str(image)]
        + [str(path) for path in files], folder / f"{top}_{n_wake}.compile.log")
    output = run(["vvp", "-n", str(image)], folder / f"{top}_{n_wake}.log")
    return figure(output, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench and reset test of the sequencer in Icarus")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl/sequencer.sv")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seqbench")))
    parser.add_argument("--n-wake", type=int, nargs="+", default=N_WAKE_VALUES)
    args = parser.parse_args(argv)

    totals = {}
    try:
        if not args.rtl.is_file():
            raise BenchError(f"no RTL {args.rtl}")
        args.out.mkdir(parents=True, exist_ok=True)
        for top, sources, name in BENCHES:
            totals[name] = 0
            for n_wake in args.n_wake:
                value = simulate(top, sources, name, n_wake, args.rtl.resolve(), args.out.resolve())
                print(f"{top} at N_WAKE {n_wake}: {value} {name.replace('_', ' ')}")
                totals[name] += value
    except BenchError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1

    for name, total in totals.items():
        print(f"{name} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
