#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ["tb/logic_tb.sv", "model/channel_model.sv", "model/interpolator_model.sv"]
FIGURES = ("failures", "unknown_outputs")
COMPILE_LIMIT_S = 120
RUN_LIMIT_S = 600


class BenchError(Exception):
    pass


def readable(path):
    try:
        path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def figures(text):
    """The two figure lines of the bench's output, as integers."""
    found = {}
    for line in text.splitlines():
        name = line.split(" ", 1)[0]
        if name not in FIGURES:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"unreadable figure line: {line!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(match.group(1))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("no figure line for " + " and ".join(missing))
    return found


def run(command, limit, what):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=limit, cwd=ROOT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found, so the bench cannot {what}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not {what} within {limit} s") from None


def bench(controller, channel, fixture, folder):
    folder.mkdir(parents=True, exist_ok=True)
    readable(channel)
    readable(fixture)

    # COMPILE
    binary = folder / "logic_tb.vvp"
    sources = [str(ROOT / name) for name in BENCH] + [str(controller)]
    done = run(["iverilog", "-g2012", "-o", str(binary), *sources], COMPILE_LIMIT_S, "compile")
    if done.returncode != 0:
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")

    # RUN
    done = run(["vvp", "-n", str(binary), f"+model_params={channel}", f"+fixture_params={fixture}"],
               RUN_LIMIT_S, "finish")
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    print(done.stdout, end="")
    if done.stderr:
        print(done.stderr, end="", file=sys.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}")
    return figures(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile and run the controller bench around the channel model.")
    parser.add_argument("--controller", type=Path, default=ROOT / "rtl/controller.sv", help="controller source")
    parser.add_argument("--channel", type=Path, default=ROOT / "tb/logic_channel.txt", help="model parameters")
    parser.add_argument("--fixture", type=Path, default=ROOT / "tb/logic_fixture.txt", help="cell delays")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    try:
        bench(args.controller.resolve(), args.channel, args.fixture, folder.resolve())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
