"""ngspice runs"""

import argparse
import os
import resource
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
LEAF_CELLS = ["pad_term", "ctle", "slicer", "trim_dac", "sr_latch", "therm_dec", "demux2", "clk_buf", "phase_interp"]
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
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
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


def run_bench(deck, folder, includes, params=None, outputs=()):
    """Assemble a bench deck into its own folder and run it, removing stale outputs first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    path = assemble(deck, folder / Path(deck).name, includes, params)
    return run(path, folder)


def figures(log):
    """Read every 'name = number' line of a log; a repeated name keeps its last value."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names) or names[0] != "time":
        raise SimulationError(f"{path} holds no usable data")

    # drop the repeated time points that ngspice writes at breakpoints
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    return {name: data[keep, column] for column, name in enumerate(names)}


def read_vectors(path, count, complex_values=False):
    """Read a wrdata file of count vectors as (scale, [vector, ...])."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} is garbled: {error}") from error
    width = 3 if complex_values else 2
    if data.shape[0] < 2 or data.shape[1] != count * width:
        raise SimulationError(f"{path.name} holds {data.shape}, expected {count} vectors")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds non-finite values")
    scale = data[:, 0]
    vectors = []
    for index in range(count):
        block = data[:, index * width:(index + 1) * width]
        if not np.array_equal(block[:, 0], scale):
            raise SimulationError(f"{path.name} has mismatched scales")
        vectors.append(block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1])
    return scale, vectors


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


def cpu_seconds():
    """CPU of this process and every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Stages:
    """Prints the CPU that each stage of a bench used."""

    def __init__(self, bench):
        self.bench = bench
        self.last = cpu_seconds()

    def done(self, stage):
        now = cpu_seconds()
        print(f"{self.bench}: {stage} used {now - self.last:.1f} s of CPU", flush=True)
        self.last = now


def development_main(name, measure):
    """Run one bench module's measure() at a corner outside sign-off and print its figures."""
    parser = argparse.ArgumentParser(description=f"{name} benches at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    suffix = f"_wire{args.wire:g}" if args.wire else ""
    folder = Path(args.folder or f"/tmp/swetra_{name}_{args.corner}{suffix}")
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = development_header(args.corner, folder, args.wire)
    try:
        values = measure(header, cells, folder)
    except (SimulationError, ValueError) as error:
        print(f"FAILED: {error}")
        sys.exit(1)
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{name}: ngspice used {usage.ru_utime + usage.ru_stime:.1f} s of CPU", flush=True)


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
