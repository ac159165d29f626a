#!/usr/bin/env python3
"""Markdown table of the specification rows from a signoff report, for the README."""

import json
import sys

# where each row's figure comes from
SOURCE = {
    "range_low": "schematic",
    "range_high": "schematic",
    "band_overlap": "schematic",
    "tail_rc": "schematic",
    "fine_dac_dnl": "schematic",
    "lock_typical": "schematic",
    "lock_all_corners": "schematic",
    "limit_cycle_tie": "schematic",
    "tie_window": "schematic",
    "power": "schematic",
    "prescaler": "schematic",
    "logic_bench_failures": "RTL",
    "logic_bench_cases": "RTL",
    "calibration_failure_case": "RTL",
    "reset_unknowns": "RTL",
}


def rows(report):
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise ValueError("the report has no spec check") from None
    for item in items:
        name = item.get("name", "")
        if name.startswith("pending/"):
            continue
        yield name, item.get("status", "?"), item.get("text", "").replace("|", "/")


def main(path):
    with open(path) as handle:
        report = json.load(handle)
    print("| Row | Result | Source | Status |")
    print("|---|---|---|---|")
    for name, status, text in rows(report):
        print(f"| {name} | {text} | {SOURCE.get(name, 'not built')} | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py build/signoff/hasten/report.json")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"results_table: {error}")
