"""Build and run the real-number SystemVerilog model, and read its bitstream."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from scripts.spectrum import harmonic_dbc, sndr_db

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "yermod_model.sv"]
PARAMS = ROOT / "model" / "params"
FCLK = 2.56e6
FULL_SCALE = 0.9
TONE_CLOCKS = 1 << 18     # record of the SNDR row and the spectra
TONE_BIN = 103            # 1.006 kHz, coherent in TONE_CLOCKS
ROW_BINS = (101, 103, 107, 109)   # 0.99 to 1.06 kHz, the records that the SNDR row averages
TONE_SETTLE = 1024


class ModelError(RuntimeError):
    pass


def build(folder):
    """Compile the model with Verilator into `folder` and return the binary's path."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "obj" / "model"
    if binary.exists() and all(binary.stat().st_mtime > source.stat().st_mtime for source in SOURCES):
        return binary
    command = ["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "--top-module", "model_tb",
               "--Mdir", str(folder / "obj"), "-o", "model", *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"verilator failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return binary


def write_params(path, params, note=None):
    with open(path, "w") as handle:
        if note:
            handle.write(f"# {note}\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number") from error
    return params


def run(binary, params, clocks, out, **stimulus):
    """+1/-1 bitstream of `clocks` clocks; dc and amplitude in V differential."""
    return run_counted(binary, params, clocks, out, **stimulus)[0]


def run_counted(binary, params, clocks, out, dc=0.0, amplitude=0.0, tone_hz=1e3, trace=None,
                code=None, step=None):
    """The bitstream and the number of clocks in which the overload detector tripped.

    `code` is the trim code to start at, the params' own trim_code when None, and `step` is
    (code, clock) to change it to at that clock.
    """
    command = [str(binary), f"+params={params}", f"+clocks={clocks}", f"+out={out}",
               f"+dc={dc!r}", f"+amp={amplitude!r}", f"+hz={tone_hz!r}"]
    if trace is not None:
        command.append(f"+trace={trace}")
    if code is not None:
        command.append(f"+trim={checked_code(code)}")
    if step is not None:
        command += [f"+trim_step={checked_code(step[0])}", f"+trim_step_clock={int(step[1])}"]
    result = subprocess.run(command, capture_output=True, text=True)
    summary = re.search(r"model_tb: (\d+) clocks, (\d+) detector trips", result.stdout)
    if result.returncode != 0 or summary is None or int(summary.group(1)) != clocks:
        raise ModelError(f"model run failed: {' '.join(command)}\n{result.stdout}{result.stderr}")
    return read_bits(out, clocks), int(summary.group(2))


def checked_code(code):
    if int(code) != code or not 0 <= code <= 15:
        raise ModelError(f"trim code {code} is outside 0 to 15")
    return int(code)


def params_code(path):
    """The trim code at which a params file's t2_s and tg_s were measured."""
    params = read_params(path)
    if "trim_code" not in params:
        raise ModelError(f"{path}: no trim_code")
    return checked_code(params["trim_code"])


def read_bits(path, clocks):
    text = Path(path).read_text().split()
    if len(text) != clocks or any(bit not in ("0", "1") for bit in text):
        raise ModelError(f"{path}: expected {clocks} decisions of 0 or 1")
    return np.array([1.0 if bit == "1" else -1.0 for bit in text])


def tone(binary, params, folder, level_dbfs=-6.0, clocks=TONE_CLOCKS, tone_bin=TONE_BIN, out=None,
         code=None):
    """SNDR and HD3 of a coherent tone, and the bitstream; the model's output file is `out`."""
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    tone_hz = tone_bin * FCLK / clocks
    out = out or Path(folder) / f"tone_{level_dbfs:+.1f}.txt"
    bits = run(binary, params, TONE_SETTLE + clocks, out, amplitude=amplitude, tone_hz=tone_hz,
               code=code)
    record = bits[TONE_SETTLE:]
    return sndr_db(record, clocks, FCLK, tone_bin), harmonic_dbc(record, clocks, tone_bin), record


def tone_set(binary, params, folder, level_dbfs=-6.0, bins=ROW_BINS, code=None):
    """Mean SNDR and HD3 in dB over one record a tone, and each record's SNDR.

    Single records near 1 kHz spread by about 0.5 dB from tone to tone, so the row takes the
    mean of four.
    """
    results = [tone(binary, params, folder, level_dbfs, tone_bin=tone_bin, code=code)[:2]
               for tone_bin in bins]
    sndr = [result[0] for result in results]
    return float(np.mean(sndr)), float(np.mean([result[1] for result in results])), sndr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    bits = commands.add_parser("bits", help="write the bitstream, one 0 or 1 a line")
    bits.add_argument("--out", required=True)
    bits.add_argument("--clocks", type=int, required=True)
    bits.add_argument("--dc", type=float, default=0.0, help="fraction of full scale")
    bits.add_argument("--tone-dbfs", type=float)
    bits.add_argument("--tone-hz", type=float, default=1e3)
    bits.add_argument("--params", default=str(PARAMS / "tt.txt"))
    bits.add_argument("--build", default=str(ROOT / "build" / "model"))
    bits.add_argument("--code", type=int, help="trim code, the params' own by default")
    tone_parser = commands.add_parser("tone", help="SNDR and HD3 of the -6 dBFS tone, and its spectrum")
    tone_parser.add_argument("--params", default=str(PARAMS / "tt.txt"))
    tone_parser.add_argument("--build", default=str(ROOT / "build" / "model"))
    tone_parser.add_argument("--plot", help="PNG of the spectrum")
    tone_parser.add_argument("--code", type=int, help="trim code, the params' own by default")
    copy = commands.add_parser("params", help="copy a model bench's parameters with a note")
    copy.add_argument("source")
    copy.add_argument("target")
    copy.add_argument("--note", required=True)
    args = parser.parse_args(argv)

    if args.command == "params":
        try:
            params_code(args.source)
            write_params(args.target, read_params(args.source), note=args.note)
        except (ModelError, OSError) as error:
            print(f"ERROR: {error}", file=sys.stderr)
            return 1
        return 0

    if args.command == "tone":
        try:
            binary = build(args.build)
            sndr, hd3, record = tone(binary, args.params, Path(args.build), code=args.code)
            code = params_code(args.params) if args.code is None else args.code
        except (ModelError, OSError) as error:
            print(f"ERROR: {error}", file=sys.stderr)
            return 1
        print(f"model, {Path(args.params).stem} at trim code {code}: SNDR {sndr:.2f} dB, "
              f"HD3 {hd3:.1f} dBc, -6 dBFS at {TONE_BIN * FCLK / TONE_CLOCKS:.0f} Hz, "
              f"{TONE_CLOCKS} clocks")
        if args.plot:
            from scripts.plot_spectrum import plot_record
            Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
            plot_record(record, TONE_CLOCKS, FCLK, args.plot,
                        f"Model at {Path(args.params).stem}, SNDR {sndr:.1f} dB")
            print(f"spectrum written to {args.plot}")
        return 0

    try:
        binary = build(args.build)
        amplitude = 0.0 if args.tone_dbfs is None else FULL_SCALE * 10 ** (args.tone_dbfs / 20)
        run(binary, args.params, args.clocks, args.out, dc=args.dc * FULL_SCALE,
            amplitude=amplitude, tone_hz=args.tone_hz, code=args.code)
    except (ModelError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
