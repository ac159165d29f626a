#!/usr/bin/env python3
"""Rerun a deck that signoff assembled, with the kit's res and cap corner set against the process."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def header(process, rescap, temp, vdd):
    lines = [f"* run at {process}, {vdd:g} V, {temp:g} C, res {rescap}, cap {rescap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{rescap}.spice",
             f"continuous/parameters_cap_{rescap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    for name in files:
        if not (COMBINED / name).is_file():
            sys.exit(f"missing kit file {COMBINED / name}")
        lines.append(f".include {COMBINED / name}")
    lines += [".option seed=1 method=trap", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return lines


def rewrite(deck, process, rescap, temp, vdd):
    lines = deck.splitlines()
    start = lines.index(".include cells.spice")
    body = lines[start:]

    # signoff repeats vdd after the deck, and that last value is the one ngspice keeps
    tail = [i for i, line in enumerate(body) if re.match(r"^\.param vdd=", line)]
    if not tail:
        sys.exit("no trailing .param vdd in the source deck")
    body[tail[-1]] = f".param vdd={vdd:g}"
    return "\n".join(header(process, rescap, temp, vdd) + body) + "\n"


def figure_lines(log):
    """The 'name = value' lines that a deck printed, in order."""
    return [line.strip() for line in log.splitlines() if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$", line)]


def rerun_command(args):
    """A command bench's figures with the header rewritten, in the bench's own environment."""
    header_path = args.out / "header.spice"
    header_path.write_text("\n".join(header(args.process, args.rescap, args.temp, args.vdd)) + "\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header_path.resolve()),
               SIGNOFF_NETLIST=str((args.out / "cells.spice").resolve()), SIGNOFF_DIR=str(args.out.resolve()),
               SIGNOFF_VDD=f"{args.vdd:g}", SIGNOFF_TEMP=f"{args.temp:g}", SIGNOFF_CORNER=args.process,
               SIGNOFF_PROCESS=args.process)
    result = subprocess.run([sys.executable, args.command], env=env, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (args.out / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"the bench failed in {args.out}, see command.log")
    figures = figure_lines(result.stdout)
    if not figures:
        sys.exit(f"the bench printed no figure in {args.out}, see command.log")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=Path, help="a run folder of signoff sim (run.sp, cells.spice)")
    parser.add_argument("out", type=Path)
    parser.add_argument("--process", required=True, choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--rescap", required=True, choices=["low", "high"])
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--post", help="post script of the bench")
    parser.add_argument("--command", help="script of a command bench, rerun with the rewritten header")
    args = parser.parse_args()

    if args.out.exists():
        shutil.rmtree(args.out)
    args.out.mkdir(parents=True)
    shutil.copy(args.source / "cells.spice", args.out / "cells.spice")
    if args.command:
        print(f"{args.out.name}: " + ", ".join(rerun_command(args)))
        return
    deck = rewrite((args.source / "run.sp").read_text(), args.process, args.rescap, args.temp, args.vdd)
    (args.out / "run.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (args.out / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", log, re.M):
        sys.exit(f"ngspice failed in {args.out}, see run.log")
    figures = figure_lines(log)

    if args.post:
        env = dict(os.environ, SIGNOFF_DIR=str(args.out.resolve()), SIGNOFF_VDD=f"{args.vdd:g}",
                   SIGNOFF_TEMP=f"{args.temp:g}", SIGNOFF_PROCESS=args.process)
        post = subprocess.run([sys.executable, args.post], env=env, capture_output=True, text=True)
        (args.out / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            sys.exit(f"post script failed in {args.out}, see post.log")
        figures += [line.strip() for line in post.stdout.splitlines() if "=" in line]

    print(f"{args.out.name}: " + ", ".join(figures))


if __name__ == "__main__":
    main()
