"""Rows of signoff/pending and the signed-off set of signoff/pewter.toml, for run messages."""

import tomllib
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
PENDING = PROJECT / "signoff" / "pending"
CONFIGURATION = PROJECT / "signoff" / "pewter.toml"


class PendingError(Exception):
    pass


def rows(path=PENDING):
    """Key to reason of every row of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list missing: {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if key.count(":") < 1 or not reason.strip():
            raise PendingError(f"{path}:{number}: a row is a key and a reason: {line!r}")
        found[key] = reason.strip()
    return found


def signed_off(path=CONFIGURATION):
    """Cells and corners that the sign-off configuration judges."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"sign-off configuration missing: {path}")
    try:
        configuration = tomllib.loads(path.read_text())
        cells = set(configuration["library"]["cells"])
        corners = {corner["name"] for corner in configuration["corner"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PendingError(f"{path}: no library cells or corners ({error})") from error
    return cells, corners


def base_name(cell):
    """A kit cell's name without its flavour suffix (DFFHQNx2 of DFFHQNx2_ASAP7_75t_L)."""
    return cell.rsplit("_ASAP7_75t_", 1)[0]


def unsigned(cells, flavour, corner, pending_path=PENDING, configuration_path=CONFIGURATION):
    """What of a run is not signed off, each as (what, pending row or None). A cell counts
    as built in every flavour once it is signed off in one, because the flavour has its own
    row."""
    listed = rows(pending_path)
    judged, corners = signed_off(configuration_path)
    built = {base_name(cell) for cell in judged}
    found = []
    for cell in cells:
        if base_name(cell) in built:
            continue
        keys = sorted(key for key in listed
                      if key.startswith(f"project:cell:{base_name(cell)}_ASAP7_75t_"))
        found.append((cell, keys[0] if keys else None))
    if corner not in corners:
        key = f"project:corner:{corner}"
        found.append((f"corner {corner}", key if key in listed else None))
    if not any(cell.endswith(f"_{flavour}") for cell in judged):
        key = f"project:flavour:{flavour}"
        found.append((f"flavour {flavour}", key if key in listed else None))
    return found


def warning(found):
    """One line on what a run builds that is not signed off; empty where all of it is."""
    if not found:
        return ""
    named = [f"{what} (signoff/pending: {key})" if key else f"{what} (not among the cells the "
             "project signs off)" for what, key in found]
    return f"not signed off: {', '.join(named)}"


def cell_row(cell, pending_path=PENDING):
    """The pending row of a cell that is not built yet, or None."""
    keys = sorted(key for key in rows(pending_path)
                  if key.startswith(f"project:cell:{base_name(cell)}_ASAP7_75t_"))
    return keys[0] if keys else None
