"""Where the IHP SG13G2 kit lives; every kit path goes through here."""
import os
from pathlib import Path


class NoKit(RuntimeError):
    """The kit is not installed: tests report `nokit` and fail."""


def root() -> Path:
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise NoKit("nokit: PDK_ROOT is not set (expected $PDK_ROOT/ihp-sg13g2)")
    kit = Path(base) / "ihp-sg13g2"
    if not (kit / "libs.tech").is_dir():
        raise NoKit(f"nokit: no IHP SG13G2 kit at {kit}")
    return kit


def path(rel: str) -> Path:
    p = root() / rel
    if not p.exists():
        raise NoKit(f"nokit: kit file missing: {p}")
    return p


DRC_DIR = "libs.tech/klayout/tech/drc"
LVS_DIR = "libs.tech/klayout/tech/lvs"
RULE_JSON = DRC_DIR + "/rule_decks/sg13g2_tech_default.json"
RULE_DECKS = DRC_DIR + "/rule_decks"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STDCELL_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STDCELL_LIB_TT = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
NGSPICE_INIT = "libs.tech/ngspice/.spiceinit"
MOS_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
NETGEN_SETUP = "libs.tech/netgen/ihp-sg13g2_setup.tcl"


def python_exe() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (needs docopt, pandas)."""
    return os.environ.get("PYTHON_EXE", "python3")
