import tomllib
from pathlib import Path

from sipitch.library import CELLS

ROOT = Path(__file__).resolve().parent.parent


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def drawn():
    return {name for name in CELLS if (ROOT / "cells" / name / f"{name}.mag").is_file()}


def test_every_cell_not_drawn_is_pending():
    keys = pending_keys()
    missing = [name for name in CELLS if name not in drawn() and f"cell:{name}" not in keys]
    assert missing == []


def test_no_drawn_cell_is_pending():
    keys = pending_keys()
    assert [name for name in drawn() if f"cell:{name}" in keys] == []


def test_signoff_library_lists_the_drawn_cells():
    config = tomllib.loads((ROOT / "signoff" / "sipitch.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(drawn())


def test_every_drawn_cell_is_in_the_table():
    # the draw scripts import cells/celldraw.py, which leaves a __pycache__ beside the cells
    folders = {path.name for path in (ROOT / "cells").iterdir() if path.is_dir()} - {"__pycache__"}
    assert folders <= set(CELLS)
