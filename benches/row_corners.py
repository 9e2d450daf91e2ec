#!/usr/bin/env python3
# Corners at which a bench's rows are judged

import pathlib
import sys
import tomllib


def read_config(path, parents=()):
    """Corner and row entries of a configuration and every file that it includes.

    Included paths are taken from the project's root, as signoff takes them, and the
    included files' entries come first.
    """
    path = pathlib.Path(path)
    if path.resolve() in parents:
        raise ValueError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    corners, rows = [], []
    for other in included:
        if not isinstance(other, str) or "$" in other:
            raise ValueError(f"{path}: include {other!r} is not a plain path")
        more_corners, more_rows = read_config(other, (*parents, path.resolve()))
        corners += more_corners
        rows += more_rows
    return corners + config.get("corner", []), rows + config.get("spec", [])


def judged_corners(corners, rows, bench):
    """(row, corners) for every row whose figure the bench prints, in the configuration's order.

    A row without corners is judged at every corner. A mismatch row without corners is
    judged at the typical corner alone, which is signoff's rule for samples.
    """
    names = list(dict.fromkeys(corner["name"] for corner in corners))
    if not names:
        raise ValueError("the configuration has no [[corner]]")
    typical = next((corner["name"] for corner in corners
                    if corner.get("process") == "tt"
                    and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))),
                   names[0])

    found = []
    for row in rows:
        figure = row.get("figure")
        if not isinstance(figure, str) or "." not in figure:
            raise ValueError(f"row {row.get('name')!r} has no figure BENCH.NAME")
        if figure.split(".")[0] != bench:
            continue
        chosen = row.get("corners") or ([typical] if row.get("samples") else names)
        if unknown := [name for name in chosen if name not in names]:
            raise ValueError(f"row {row['name']} names corners {unknown} that are not configured")
        found.append((row["name"], tuple(chosen)))
    if not found:
        raise ValueError(f"no row reads a figure of bench {bench}")
    return found


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def summary(bench, judged, run_corners):
    groups = {}
    for row, corners in judged:
        groups.setdefault(corners, []).append(row)
    parts = [f"{words(rows)} at {words(corners)}" for corners, rows in groups.items()]
    return (f"{bench} rows in CI: {'; '.join(parts)}. "
            f"The statuses above are from {words(run_corners)} only.")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: row_corners.py CONFIG BENCH CORNER[,CORNER ...]")
    config, bench, run_corners = argv[0], argv[1], argv[2].split(",")
    try:
        corners, rows = read_config(config)
        judged = judged_corners(corners, rows, bench)
        configured = {corner["name"] for corner in corners}
        if unknown := [name for name in run_corners if name not in configured]:
            raise ValueError(f"corner {', '.join(unknown)} is not configured")
    except (ValueError, KeyError, TypeError) as error:
        sys.exit(f"row_corners: {error}")
    print(summary(bench, judged, run_corners))


if __name__ == "__main__":
    main(sys.argv[1:])
