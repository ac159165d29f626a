#!/usr/bin/env python3
"""Rows that a `signoff sim` output missed, each with whether signoff/pending lists it."""

import argparse
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\S+), (met|missed|measured|not measured)( on the schematic)?: ")


class OutputError(Exception):
    """The sim output holds no row, or a row line that can't be read."""


def rows(text):
    """{row: status} from the `row NAME, STATUS: ...` lines of a sim output."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise OutputError(f"unread row line: {line!r}")
        found[match.group(1)] = match.group(2)
    if not found:
        raise OutputError("the output holds no row line")
    return found


def pending_keys(text):
    """Keys of the pending list, one a line, comments and blank lines left out."""
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def listed(row, keys, name="hasten"):
    """Whether a key NAME:spec:ROW of the pending list covers the row (* allowed in NAME and ROW)."""
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]) and fnmatch.fnmatchcase(row, parts[2]):
            return True
    return False


def stretch_rows(*configurations):
    """Names of the rows marked stretch in the given TOML texts."""
    names = set()
    for text in configurations:
        for entry in tomllib.loads(text).get("spec", []):
            if entry.get("stretch"):
                names.add(entry["name"])
    return names


def verdict(statuses, keys, stretch):
    """(lines, ok): a line for every row not met, and whether every such row is listed or a stretch row.
    A row that was not measured is never ok, listed or not, since its bench did not give a figure."""
    lines, ok = [], True
    for row, status in statuses.items():
        if status in ("met", "measured"):
            continue
        if status == "not measured":
            lines.append(f"{row}: not measured")
            ok = False
        elif row in stretch:
            lines.append(f"{row}: missed, a stretch row, which gates nothing")
        elif listed(row, keys):
            lines.append(f"{row}: missed, listed in signoff/pending")
        else:
            lines.append(f"{row}: missed, not listed in signoff/pending")
            ok = False
    return lines, ok


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="saved output of signoff sim")
    parser.add_argument("--root", default=".", help="the project's root")
    args = parser.parse_args(argv)
    root = Path(args.root)
    statuses = rows(Path(args.output).read_text())
    keys = pending_keys((root / "signoff" / "pending").read_text())
    stretch = stretch_rows(*(path.read_text() for path in sorted((root / "signoff").glob("hasten*.toml"))))
    lines, ok = verdict(statuses, keys, stretch)
    if lines:
        print("Rows not met: " + "; ".join(lines))
    else:
        print(f"Rows not met: none of {len(statuses)}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OutputError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"rows_missed: {error}", file=sys.stderr)
        sys.exit(2)
