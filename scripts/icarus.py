"""Icarus Verilog testbenches as the logic benches run them: build, run, and read their figures."""

import re
import shutil
import subprocess
from pathlib import Path

SIM_TIMEOUT = 120  # s
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")
DETAIL_PREFIXES = ("mismatch:", "error:")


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


def need_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")


def compile_sources(image, sources, *options, timeout=None):
    try:
        result = subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources)],
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"iverilog timed out on {Path(sources[-1]).name}") from error
    if result.returncode != 0 or not Path(image).exists():
        raise BenchError(f"iverilog failed on {Path(sources[-1]).name}:\n{result.stdout}{result.stderr}")


def simulate(image, *plusargs, timeout=SIM_TIMEOUT):
    try:
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{image.name} timed out after {timeout} s") from error
    if result.returncode != 0:
        raise BenchError(f"{image.name} exited with {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout
