"""Logic bench: trim_search around padripple_model in Icarus and Verilator, and its reset test."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "benches" / "logic"
TIMESCALE = LOGIC / "timescale.sv"
RTL = ROOT / "rtl" / "trim_search.sv"
TRANSFER_BENCH = LOGIC / "tb_model_transfer.sv"
SEARCH_BENCH = LOGIC / "tb_trim_search.sv"
RESET_BENCH = LOGIC / "tb_trim_reset.sv"
MODEL = ROOT / "model" / "padripple_model.sv"
PARAMS = ROOT / "model" / "params_tt.txt"

VERILATOR_SEEDS = (1, 2, 3)
# The model's parameter reader makes megabytes of C++, which builds in half the time
# without optimisation; every run is short.
VERILATOR_FLAGS = [
    "--binary", "-j", "1", "-Wno-fatal", "--timescale", "1ns/1ps",
    "--x-assign", "unique", "--x-initial", "unique",
    "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
]

FAILURES_LINE = re.compile(r"^failures = (\d+)\s*$", re.MULTILINE)
LINT_WARNING = re.compile(r"^%Warning", re.MULTILINE)
REPORTED_LINE = re.compile(r"^(case |reset test|model best)")


class BenchError(Exception):
    pass


def parse_failures(text):
    """The one count that a testbench prints as 'failures = N'."""
    counts = FAILURES_LINE.findall(text)
    if len(counts) != 1:
        raise BenchError(f"expected one 'failures = N' line, found {len(counts)}")
    return int(counts[0])


def run(command, log, label):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(" ".join(str(part) for part in command) + "\n\n" + result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{label} exited with {result.returncode}, see {log}")
    return result.stdout


def report(simulator, text):
    for line in text.splitlines():
        if REPORTED_LINE.match(line):
            print(f"{simulator}: {line}")


def icarus(out, model, params):
    folder = out / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    transfer = folder / "transfer.txt"

    def build(top, sources):
        image = folder / f"{top}.vvp"
        run(["iverilog", "-g2012", "-o", image, "-s", top, TIMESCALE, *sources], folder / f"{top}.build.log",
            f"iverilog {top}")
        return image

    image = build("tb_model_transfer", [model, TRANSFER_BENCH])
    run(["vvp", "-n", image, f"+model_params={params}", f"+transfer_file={transfer}"],
        folder / "tb_model_transfer.log", "icarus model run")
    image = build("tb_trim_search", [RTL, SEARCH_BENCH])
    text = run(["vvp", "-n", image, f"+transfer_file={transfer}"], folder / "tb_trim_search.log", "icarus search bench")
    report("icarus", text)
    bench = parse_failures(text)
    image = build("tb_trim_reset", [RTL, RESET_BENCH])
    text = run(["vvp", "-n", image], folder / "tb_trim_reset.log", "icarus reset test")
    report("icarus", text)
    return bench, parse_failures(text)


def verilator(out, model, params):
    folder = out / "verilator"
    folder.mkdir(parents=True, exist_ok=True)
    transfer = folder / "transfer.txt"

    def build(top, sources):
        objects = folder / top
        run(["verilator", *VERILATOR_FLAGS, "--top-module", top, "-Mdir", objects, *sources],
            folder / f"{top}.build.log", f"verilator {top}")
        return objects / f"V{top}"

    def seeded(seed):
        return ["+verilator+rand+reset+2", f"+verilator+seed+{seed}"]

    binary = build("tb_model_transfer", [model, TRANSFER_BENCH])
    run([binary, f"+model_params={params}", f"+transfer_file={transfer}"], folder / "tb_model_transfer.log",
        "verilator model run")
    binary = build("tb_trim_search", [RTL, SEARCH_BENCH])
    text = run([binary, f"+transfer_file={transfer}", *seeded(VERILATOR_SEEDS[0])], folder / "tb_trim_search.log",
               "verilator search bench")
    report("verilator", text)
    bench = parse_failures(text)
    binary = build("tb_trim_reset", [RTL, RESET_BENCH])
    reset = 0
    for seed in VERILATOR_SEEDS:
        text = run([binary, *seeded(seed)], folder / f"tb_trim_reset.seed{seed}.log", f"verilator reset test, seed {seed}")
        report(f"verilator seed {seed}", text)
        reset += parse_failures(text)
    return bench, reset


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()
    began = time.monotonic()

    try:
        for path in (args.model, args.params):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        args.out.mkdir(parents=True, exist_ok=True)
        lint = run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", RTL], args.out / "lint.log",
                   "verilator lint of trim_search")
        icarus_bench, icarus_reset = icarus(args.out, args.model.resolve(), args.params.resolve())
        verilator_bench, verilator_reset = verilator(args.out, args.model.resolve(), args.params.resolve())
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"lint: {len(LINT_WARNING.findall(lint))} warnings from verilator -Wall on trim_search")
    print(f"icarus: {icarus_bench} failures in the bench, {icarus_reset} in the reset test")
    print(f"verilator: {verilator_bench} failures in the bench, {verilator_reset} in the reset test "
          f"over seeds {', '.join(str(seed) for seed in VERILATOR_SEEDS)}")
    print(f"wall time {time.monotonic() - began:.0f} s")
    print(f"failures = {icarus_bench + icarus_reset + verilator_bench + verilator_reset}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
