"""ngspice runs"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
LEAF_CELLS = ["pad_term", "ctle", "slicer", "trim_dac", "sr_latch", "therm_dec", "demux2", "clk_buf"]
DONE_MARK = "deck_finished"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def assemble(deck, out_path, includes=(), params=None):
    """Insert includes and parameters after a deck's title line."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")
    inserted = [f".include {Path(path).resolve()}" for path in includes]
    inserted += [f".param {name}={value}" for name, value in (params or {}).items()]
    Path(out_path).write_text("\n".join([lines[0], *inserted, *lines[1:]]) + "\n")
    return Path(out_path)


def run(deck_path, folder, limit_seconds=1800):
    """Run one deck in batch mode and return its log; raise unless it ran to the end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    deck_path = Path(deck_path).resolve()
    log_path = folder / (deck_path.stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                                capture_output=True, text=True, timeout=limit_seconds)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path.name} ran past {limit_seconds} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)

    # ngspice can abort with exit code 0, so the deck's own last echo is the proof
    if result.returncode != 0:
        raise SimulationError(f"{deck_path.name} exited {result.returncode}, see {log_path}")
    if DONE_MARK not in log:
        raise SimulationError(f"{deck_path.name} did not finish, see {log_path}")
    for line in log.splitlines():
        if re.search(r"^\s*(Error|ERROR)\b|simulation interrupted|aborted|doAnalyses: TRAN",
                     line):
            raise SimulationError(f"{deck_path.name}: {line.strip()} (see {log_path})")
    return log


def figures(log):
    """Read every 'name = number' line of a log; a repeated name keeps its last value."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError("measure did not run: " + ", ".join(missing))
    return [values[name] for name in names]


def corners():
    limits = tomllib.loads((ROOT / "signoff/swetra.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def development_header(corner_name, folder, wire=None):
    """Header for design runs outside sign-off, read from the locked corner table."""
    corner = corners()[corner_name]
    params = dict(corner["params"])
    if wire is not None:
        params["wire"] = wire
    lines = [f"* {corner_name}",
             f".include {MODELS / ('7nm_' + corner['process'].upper() + '.pm')}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    header = Path(folder) / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    cells = Path(folder) / "cells.spice"
    texts = [(ROOT / "circuits" / f"{cell}.sp").read_text()
             for cell in LEAF_CELLS if (ROOT / "circuits" / f"{cell}.sp").exists()]
    cells.write_text("\n".join(texts))
    return header, cells


def main():
    parser = argparse.ArgumentParser(description="run one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--include", action="append", default=[])
    parser.add_argument("--param", action="append", default=[])
    args = parser.parse_args()

    folder = Path(args.folder or f"/tmp/swetra_{Path(args.deck).stem}_{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = development_header(args.corner, folder, args.wire)
    params = dict(item.split("=", 1) for item in args.param)
    deck = assemble(args.deck, folder / Path(args.deck).name,
                    [header, cells, *args.include], params)
    print(f"running {deck}", flush=True)
    try:
        log = run(deck, folder)
    except SimulationError as error:
        print(f"FAILED: {error}")
        sys.exit(1)
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
