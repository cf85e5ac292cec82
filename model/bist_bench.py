# ----------------------------------------------------------------------------
# bist_bench.py  March C- testbench and reset test on the model
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

from model import params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The engine goes last: it carries no timescale of its own and takes the
# testbench's.
ENGINE = "rtl/march_bist.sv"
BENCH_SOURCES = ["model/sram_model.sv", "bench/bist/sram_fault.sv", "bench/bist/bist_case.sv",
                 "bench/bist/bist_tb.sv", ENGINE]
RESET_SOURCES = ["bench/bist/bist_reset_tb.sv", ENGINE]
IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]

# The whole March C- pass takes well under a second in vvp.
TIMEOUT_S = 300


class BenchError(Exception):
    pass


# ============================================================================
# Reading the simulation output
# ============================================================================

def figure(text, name):
    """The integer of the one 'name = N' line in text."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, flags=re.MULTILINE)
    if not values:
        raise BenchError(f"no '{name} = N' line in the output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name}' lines in the output, not one")
    try:
        value = int(values[0].strip())
    except ValueError:
        raise BenchError(f"'{name} = {values[0]}' is not a whole number") from None
    if value < 0:
        raise BenchError(f"'{name} = {value}' is negative")
    return value


def case_verdicts(text):
    """Each case line's name and whether it missed, in order."""
    verdicts = []
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = re.fullmatch(r"case (\w+) .*: +(ok|MISS)", line.rstrip())
        if not match:
            raise BenchError(f"unread case line: {line!r}")
        verdicts.append((match[1], match[2] == "MISS"))
    return verdicts


def bench_failures(text):
    """failures from the testbench's output, held against its case lines."""
    header = re.findall(r"^bist_tb: (\d+) cases of (\d+) words$", text, flags=re.MULTILINE)
    if len(header) != 1:
        raise BenchError("no 'bist_tb: N cases of W words' line in the output")
    planned = int(header[0][0])
    verdicts = case_verdicts(text)
    if len(verdicts) != planned:
        raise BenchError(f"{len(verdicts)} case lines for {planned} cases")
    names = [name for name, _ in verdicts]
    if len(set(names)) != len(names):
        raise BenchError("a case is reported twice")

    failures = figure(text, "failures")
    misses = sum(missed for _, missed in verdicts)
    if failures != misses:
        raise BenchError(f"failures = {failures}, but {misses} case lines say MISS")
    return failures, verdicts


def reset_unknowns(text):
    return figure(text, "reset_unknowns")


# ============================================================================
# Runs
# ============================================================================

def run(command, log_path, step):
    """Run one step from the project's root, keep its output in a log, and
    fail with its last lines when it exits non-zero."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{step}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{step}: no end after {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{step} exited with {result.returncode}, log {log_path}:\n{tail}")
    return output


def sources(names):
    return [os.path.join(ROOT, name) for name in names]


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise BenchError("SIGNOFF_DIR is not set; run under signoff")
    directory = os.path.abspath(directory)
    blocks = os.path.join(directory, "blocks")
    os.makedirs(blocks, exist_ok=True)

    # model parameters from the block runs at this corner
    run([sys.executable, "-m", "model.blocks", "--out", blocks],
        os.path.join(directory, "blocks.log"), "block runs")
    values = params.read(os.path.join(blocks, "model_params.txt"))
    for name, value in values.items():
        print(f"model {name:20s} {value:.6g}")

    # March C- testbench
    bench = os.path.join(directory, "bist_tb.vvp")
    run(IVERILOG + ["-s", "bist_tb", "-o", bench] + sources(BENCH_SOURCES),
        os.path.join(directory, "bist_tb.compile.log"), "testbench compile")
    output = run(["vvp", "-n", bench] + params.plusargs(values),
                 os.path.join(directory, "bist_tb.log"), "testbench")
    failures, verdicts = bench_failures(output)
    for name, missed in verdicts:
        print(f"case {name:20s} {'MISS' if missed else 'ok'}")

    # reset test
    reset = os.path.join(directory, "bist_reset_tb.vvp")
    run(IVERILOG + ["-s", "bist_reset_tb", "-o", reset] + sources(RESET_SOURCES),
        os.path.join(directory, "bist_reset_tb.compile.log"), "reset test compile")
    output = run(["vvp", "-n", reset], os.path.join(directory, "bist_reset_tb.log"), "reset test")
    unknowns = reset_unknowns(output)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, params.ParameterError) as error:
        print(f"bist_bench: {error}", file=sys.stderr)
        sys.exit(1)
