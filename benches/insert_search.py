#!/usr/bin/env python3
# ==========================================================================
# insert_search.py  types the shared .inc routines into bench decks
# ==========================================================================

import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
MARKER  = re.compile(r"^\* --- (\w+\.inc) (begins|ends) ---$")


class InsertError(Exception):
    pass


def routine_lines(text):
    """An .inc file without its title banner."""
    lines = text.splitlines()
    while lines and lines[0].startswith("*"):
        lines.pop(0)
    while lines and not lines[0].strip():
        lines.pop(0)
    return lines


def inserted(deck, routines, name="deck"):
    """The deck with the lines between each outer pair of markers replaced by that routine.

    routines maps a file name such as search.inc to its text. A routine may
    hold the markers of another, so the old copy between an outer pair may
    hold inner pairs, which must nest.
    """
    output, inside = [], []
    for number, line in enumerate(deck.splitlines(), start=1):
        marker = MARKER.match(line)
        if not inside:
            output.append(line)
            if marker and marker.group(2) == "begins":
                inside.append(marker.group(1))
                if inside[0] not in routines:
                    raise InsertError(f"{name}:{number}: no routine {inside[0]}")
                output += routine_lines(routines[inside[0]])
            elif marker:
                raise InsertError(f"{name}:{number}: {marker.group(1)} ends before it begins")
        elif marker:
            routine, kind = marker.groups()
            if kind == "begins" and routine not in inside:
                inside.append(routine)
            elif kind == "ends" and routine == inside[-1]:
                inside.pop()
                if not inside:
                    output.append(line)
            else:
                raise InsertError(f"{name}:{number}: {line!r} inside {inside[-1]}")
    if inside:
        raise InsertError(f"{name}: {inside[0]} begins but never ends")
    return "\n".join(output) + "\n"


def routines():
    return {path.name: path.read_text() for path in sorted(BENCHES.glob("*.inc"))}


def targets():
    """Every routine and deck of the folder that holds a marker, routines first."""
    paths = sorted(BENCHES.glob("*.inc")) + sorted(BENCHES.glob("*.sp"))
    return [path for path in paths if any(MARKER.match(line) for line in path.read_text().splitlines())]


def main(argv=None):
    try:
        # a routine that holds another is brought up to date before the decks take it
        for path in targets():
            text = inserted(path.read_text(), routines(), path.name)
            if text != path.read_text():
                path.write_text(text)
                print(f"insert_search: wrote {path.name}")
    except InsertError as error:
        print(f"insert_search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
