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
    """The deck with the lines between each pair of markers replaced by that routine.

    routines maps a file name such as search.inc to its text.
    """
    output, inside = [], None
    for number, line in enumerate(deck.splitlines(), start=1):
        marker = MARKER.match(line)
        if inside is None:
            output.append(line)
            if marker and marker.group(2) == "begins":
                inside = marker.group(1)
                if inside not in routines:
                    raise InsertError(f"{name}:{number}: no routine {inside}")
                output += routine_lines(routines[inside])
            elif marker:
                raise InsertError(f"{name}:{number}: {marker.group(1)} ends before it begins")
        elif marker:
            if marker.groups() != (inside, "ends"):
                raise InsertError(f"{name}:{number}: {line!r} inside {inside}")
            output.append(line)
            inside = None
    if inside is not None:
        raise InsertError(f"{name}: {inside} begins but never ends")
    return "\n".join(output) + "\n"


def routines():
    return {path.name: path.read_text() for path in sorted(BENCHES.glob("*.inc"))}


def decks():
    """Every deck of the folder that holds a marker."""
    return sorted(path for path in BENCHES.glob("*.sp")
                  if any(MARKER.match(line) for line in path.read_text().splitlines()))


def main(argv=None):
    shared = routines()
    try:
        for path in decks():
            text = inserted(path.read_text(), shared, path.name)
            if text != path.read_text():
                path.write_text(text)
                print(f"insert_search: wrote {path.name}")
    except InsertError as error:
        print(f"insert_search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
