import argparse
import os
import random
import subprocess
import sys
from pathlib import Path

from scripts import decks, icarus

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sinc3.sv"
CHECKER = ROOT / "benches" / "sinc3_tb.sv"
RESET_TEST = ROOT / "benches" / "sinc3_reset.sv"

DC_CLOCKS = 4096
DC_LEVELS = {"dc_minus_half": -0.5, "dc_zero": 0.0, "dc_plus_quarter": 0.25, "dc_plus_half": 0.5}
TONE_CLOCKS = 10240  # four periods of the tone at 2.56 MHz
TONE_DBFS = -6
TONE_HZ = 1000
FULL_SCALE_CLOCKS = 1024
RUN_LENGTHS = (999, 1001, 1000)  # ones, zeros, ones
RANDOM_CLOCKS = 2048
RANDOM_BITS_SEED = 1303
MODEL_TIMEOUT = 600  # s
SIM_TIMEOUT = 120  # s

CHECKER_FIGURES = ("clocks", "samples", "failures")
RESET_FIGURES = ("clocks_checked", "valid_pulses", "unknown_outputs")


BenchError = icarus.BenchError
parse = icarus.parse


# BUILD
def build(folder):
    icarus.need_tools()
    images = {}
    for name, bench in (("checker", CHECKER), ("reset", RESET_TEST)):
        image = folder / f"sinc3_{name}.vvp"
        icarus.compile_sources(image, [RTL, bench])
        images[name] = image
    return images


def simulate(image, *plusargs):
    return icarus.simulate(image, *plusargs, timeout=SIM_TIMEOUT)


# STIMULI
def write_bits(path, bits):
    path.write_text("".join("1\n" if bit else "0\n" for bit in bits))


def count_bits(path):
    lines = path.read_text().splitlines()
    if any(line not in ("0", "1") for line in lines):
        raise BenchError(f"{path.name} holds a line other than 0 or 1")
    return len(lines)


def modulator_bits(path, clocks, *options):
    command = [sys.executable, "-m", "model.run", "bits", "--out", str(path),
               "--clocks", str(clocks), "--build", str(path.parent / "model"), *options]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"the model timed out on {path.name}") from error
    if result.returncode != 0:
        raise BenchError(f"the model failed on {path.name}:\n{result.stdout}{result.stderr}")
    if not path.exists():
        raise BenchError(f"the model wrote no {path.name}")
    written = count_bits(path)
    if written != clocks:
        raise BenchError(f"the model wrote {written} bits to {path.name}, {clocks} wanted")


def stimuli(folder):
    paths = []
    for name, level in DC_LEVELS.items():
        path = folder / f"{name}.bits"
        modulator_bits(path, DC_CLOCKS, "--dc", str(level))
        paths.append(path)

    path = folder / "tone.bits"
    modulator_bits(path, TONE_CLOCKS, "--tone-dbfs", str(TONE_DBFS), "--tone-hz", str(TONE_HZ))
    paths.append(path)

    # The decimator's own patterns. A run length off the decimation ratio moves each edge to
    # another phase.
    ones, zeros, ones_again = RUN_LENGTHS
    generator = random.Random(RANDOM_BITS_SEED)
    patterns = {
        "all_ones": [1] * FULL_SCALE_CLOCKS,
        "all_zeros": [0] * FULL_SCALE_CLOCKS,
        "runs": [1] * ones + [0] * zeros + [1] * ones_again,
        "random": [generator.getrandbits(1) for _ in range(RANDOM_CLOCKS)],
    }
    for name, bits in patterns.items():
        path = folder / f"{name}.bits"
        write_bits(path, bits)
        paths.append(path)
    return paths


# RUN
def bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    images = build(folder)
    failures = 0
    with open(folder / "sinc3_bench.log", "w") as log:
        for path in stimuli(folder):
            text = simulate(images["checker"], f"+bits={path}")
            log.write(f"# {path.name}\n{text}")
            figures = parse(text, CHECKER_FIGURES)
            if figures["clocks"] != count_bits(path):
                raise BenchError(f"the checker read {figures['clocks']} clocks of {path.name}")
            print(f"{path.stem}: {figures['samples']} samples checked, "
                  f"{figures['failures']} failures", file=sys.stderr)
            failures += figures["failures"]

        text = simulate(images["reset"])
        log.write(f"# reset\n{text}")
        figures = parse(text, RESET_FIGURES)
        if figures["clocks_checked"] < 1:
            raise BenchError("the reset test checked no clock")
        print(f"reset: {figures['clocks_checked']} clocks checked", file=sys.stderr)
    return failures, figures["unknown_outputs"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sinc3 decimator benches on Icarus Verilog")
    parser.add_argument("--dir", type=Path, help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        parser.error("set SIGNOFF_DIR or give --dir")
    try:
        failures, unknown = bench(Path(folder).resolve())
    except BenchError as error:
        print(f"sinc3_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {decks.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
