"""Draw every cell of cells/<name>/<name>.py into build/<name>.gds and build/lib.gds."""
import importlib.util
from pathlib import Path

import klayout.db as db

from .template import tall


def cell_modules(cells_dir: Path):
    """The generator module of each cell folder, in name order."""
    mods = []
    for folder in sorted(p for p in Path(cells_dir).iterdir() if p.is_dir()):
        src = folder / f"{folder.name}.py"
        if not src.exists():
            continue
        spec = importlib.util.spec_from_file_location(f"cideq_cells.{folder.name}", src)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        mod.SHORT = folder.name
        mods.append(mod)
    if not mods:
        raise FileNotFoundError(f"no cell generators (cells/<name>/<name>.py) under {cells_dir}")
    return mods


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def draw_all(cells_dir: Path, out: Path):
    t = tall()
    out.mkdir(parents=True, exist_ok=True)
    lib = new_layout()
    written = []
    for mod in cell_modules(cells_dir):
        one = new_layout()
        mod.draw(t).make(one)
        path = out / f"{mod.SHORT}.gds"
        one.write(str(path))
        written.append(path)
        mod.draw(t).make(lib)
    path = out / "lib.gds"
    lib.write(str(path))
    written.append(path)
    return written
