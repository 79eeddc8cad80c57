import argparse
import os
import sys
from pathlib import Path

from scripts import decks, icarus

ROOT = Path(__file__).resolve().parents[1]
RTL = ("rtl/reset_synchronizer.sv", "rtl/rc_search.sv")
TOP_RTL = ("rtl/sinc3.sv", "rtl/yermod_digital.sv")
CHECKER = "benches/rc_search_tb.sv"
RESET_TEST = "benches/rc_search_reset.sv"
CHECKER_FIGURES = ("cases", "steps", "split_steps", "failures")
RESET_FIGURES = ("clocks_checked", "wrong_reset_values", "unknown_outputs")


BenchError = icarus.BenchError
parse = icarus.parse
compile_sources = icarus.compile_sources
simulate = icarus.simulate


# BUILD
def build(folder, tree=ROOT):
    """Both testbenches, and the mixed top elaborated alone so that its ports are checked too."""
    icarus.need_tools()
    rtl = [tree / path for path in RTL]
    images = {}
    for name, bench in (("checker", CHECKER), ("reset", RESET_TEST)):
        image = folder / f"rc_search_{name}.vvp"
        compile_sources(image, [*rtl, tree / bench])
        images[name] = image
    compile_sources(folder / "yermod_digital.vvp", [*rtl, *(tree / path for path in TOP_RTL)],
                    "-s", "yermod_digital")
    return images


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
