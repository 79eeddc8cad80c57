import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from scripts import decks

ROOT = Path(__file__).resolve().parents[1]
RTL = ("rtl/reset_synchronizer.sv", "rtl/rc_search.sv")
TOP_RTL = ("rtl/sinc3.sv", "rtl/yermod_digital.sv")
CHECKER = "benches/rc_search_tb.sv"
RESET_TEST = "benches/rc_search_reset.sv"
SIM_TIMEOUT = 120  # s

FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")
DETAIL_PREFIXES = ("mismatch:", "error:")
CHECKER_FIGURES = ("cases", "steps", "split_steps", "failures")
RESET_FIGURES = ("clocks_checked", "wrong_reset_values", "unknown_outputs")


class BenchError(RuntimeError):
    pass


def parse(text, names):
    """Integer figures `names` from a testbench's output; every other line must be a known detail."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(DETAIL_PREFIXES):
            continue
        match = FIGURE.match(line)
        if match is None:
            raise BenchError(f"unparsed line: {line!r}")
        name, value = match.groups()
        if name not in names:
            raise BenchError(f"unexpected figure: {line!r}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} line in the output")
    return figures


# BUILD
def compile_sources(image, sources, *options):
    result = subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {Path(sources[-1]).name}:\n{result.stdout}{result.stderr}")


def build(folder, tree=ROOT):
    """Both testbenches, and the mixed top elaborated alone so that its ports are checked too."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    rtl = [tree / path for path in RTL]
    images = {}
    for name, bench in (("checker", CHECKER), ("reset", RESET_TEST)):
        image = folder / f"rc_search_{name}.vvp"
        compile_sources(image, [*rtl, tree / bench])
        images[name] = image
    compile_sources(folder / "yermod_digital.vvp", [*rtl, *(tree / path for path in TOP_RTL)],
                    "-s", "yermod_digital")
    return images


def simulate(image, *plusargs):
    try:
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True,
                                text=True, timeout=SIM_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{image.name} timed out after {SIM_TIMEOUT} s") from error
    if result.returncode != 0:
        raise BenchError(f"{image.name} exited with {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


# RUN
def check(images, log=None):
    text = simulate(images["checker"])
    if log is not None:
        log.write(f"# checker\n{text}")
    figures = parse(text, CHECKER_FIGURES)
    if figures["cases"] < 1:
        raise BenchError("the checker ran no case")
    if figures["split_steps"] < 1:
        raise BenchError("no step had split decisions, so the keep rule went untested")
    return figures


def check_reset(images, log=None):
    text = simulate(images["reset"])
    if log is not None:
        log.write(f"# reset\n{text}")
    figures = parse(text, RESET_FIGURES)
    if figures["clocks_checked"] < 1:
        raise BenchError("the reset test checked no clock")
    return figures


def bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    images = build(folder)
    with open(folder / "rc_search_bench.log", "w") as log:
        checker = check(images, log)
        reset = check_reset(images, log)
    print(f"checker: {checker['cases']} cases, {checker['steps']} steps, "
          f"{checker['split_steps']} with split decisions", file=sys.stderr)
    print(f"reset: {reset['clocks_checked']} clocks checked", file=sys.stderr)
    return checker["failures"], reset["wrong_reset_values"], reset["unknown_outputs"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="RC trim search benches on Icarus Verilog")
    parser.add_argument("--dir", type=Path, help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        parser.error("set SIGNOFF_DIR or give --dir")
    try:
        failures, wrong, unknown = bench(Path(folder).resolve())
    except BenchError as error:
        print(f"rc_search_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"wrong_reset_values = {wrong}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {decks.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
