"""Shared plumbing of cideq's Region checks: layers, derived regions, the report database.

Every check reads its input with `load` (a GDS or OASIS file whose layers are all layers of
the kit's layer table, sg13g2.lyp) and writes one report with `Report`: findings through
`Report.flag_rule`, whose text is the rule table's row `check.<rule>`, and `Report.save`,
which writes only a .lyrdb that is not an input.  Bad input and an unwritable report raise
BadInput (BadOutput): the command line prints one line and exits 2.
"""
import gzip
import os
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from ..rules import Rules

# layers every check reads, by kit name
LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Via1", "Metal2", "Metal2.pin",
          "pSD", "NWell", "ThickGateOx", "prBoundary.boundary"]
TEXTS = ["Metal1.text", "Metal2.text"]
LAYER_TABLE = "sg13g2.lyp"
REPORT_SUFFIX = ".lyrdb"


class BadInput(ValueError):
    pass


class BadOutput(BadInput):
    """The report cannot be written where asked (also exit 2)."""


def _first_line(e) -> str:
    text = e.args[0] if getattr(e, "args", None) and isinstance(e.args[0], str) else str(e)
    return (text.strip().splitlines() or [type(e).__name__])[0]


def _stream_format(path: Path):
    """'GDS', 'OASIS' (plain or gzipped) or None, from the file's first bytes."""
    with open(path, "rb") as f:
        head = f.read(16)
    if head[:2] == b"\x1f\x8b":
        try:
            with gzip.open(path, "rb") as f:
                head = f.read(16)
        except (OSError, EOFError):
            return None
    if head[:4] == b"\x00\x06\x00\x02":        # GDSII HEADER record
        return "GDS"
    if head.startswith(b"%SEMI-OASIS"):
        return "OASIS"
    return None


def load(gds: Path, R: Rules = None):
    """The layout of a GDS (or OASIS) file, refused (BadInput, one line) when it is missing, not
    a layout file, unreadable or carries a layer that is not in the kit's layer table."""
    gds = Path(gds)
    if not gds.exists():
        raise BadInput(f"no such GDS: {gds}")
    if gds.is_dir():
        raise BadInput(f"{gds} is a folder, not a GDS")
    try:
        fmt = _stream_format(gds)
    except OSError as e:
        raise BadInput(f"cannot read {gds}: {e.strerror}")
    if fmt is None:
        raise BadInput(f"{gds} is not a GDS (nor OASIS) file")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise BadInput(f"cannot read {gds}: {_first_line(e)}")
    refuse_foreign_layers(ly, R or Rules(), gds)
    return ly


def kit_layers(R: Rules):
    """{(layer, datatype): name} of every layer of the kit's layer table (rows layer.*)."""
    out = {}
    for name, r in R.rows.items():
        if name.startswith("layer."):
            l, d = r["value"].split("/")
            out.setdefault((int(l), int(d)), name[len("layer."):])
    return out


def foreign_layers(ly: db.Layout, R: Rules):
    """(layer, datatype) pairs in the layout that are not kit layers of the table."""
    known = kit_layers(R)
    lyp = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        lyp.add((info.layer, info.datatype))
    return sorted(lyp - set(known))


def refuse_foreign_layers(ly: db.Layout, R: Rules, gds):
    """BadInput naming every layer of the layout that sg13g2.lyp does not define."""
    foreign = foreign_layers(ly, R)
    if foreign:
        names = ", ".join(f"{l}/{d}" for l, d in foreign)
        what = "a layer" if len(foreign) == 1 else "layers"
        raise BadInput(f"{gds}: {names} (not {what} of {LAYER_TABLE})")


# ---------------------------------------------------------------- the report path
def default_report(gds: Path, kind: str) -> Path:
    """Where `cideq check KIND X.gds` writes its report without --report: X.KIND.lyrdb
    beside the GDS, except for a GDS of the kit ($PDK_ROOT), whose folders are not
    ours to write: build/X.KIND.lyrdb (of the working folder) then."""
    import os
    gds = Path(gds)
    name = gds.with_suffix(f".{kind}{REPORT_SUFFIX}").name
    pdk = os.environ.get("PDK_ROOT")
    if pdk and Path(pdk).resolve() in gds.resolve().parents:
        return Path("build") / name
    return gds.with_suffix(f".{kind}{REPORT_SUFFIX}")


def _is_report_database(path: Path) -> bool:
    if path.stat().st_size == 0:
        return True                         # nothing in it to lose
    with open(path, "rb") as f:
        head = f.read(4096)
    if head[:2] == b"\x1f\x8b":
        return False
    return b"<report-database" in head


def check_report_path(report, inputs=()) -> Path:
    """The report path, or BadOutput (one line) when writing it would overwrite an input or a file
    that is not a report database, or when its folder cannot be written.  Missing folders are
    allowed: Report.save creates them (as the kit decks create their run dir)."""
    p = Path(report)
    if p.suffix != REPORT_SUFFIX:
        raise BadOutput(f"report {p} must end in {REPORT_SUFFIX}")
    if p.is_dir():
        raise BadOutput(f"report {p} is a folder")
    if p.exists() or p.is_symlink():
        for inp in inputs:
            if inp and Path(inp).exists() and p.exists() and os.path.samefile(p, inp):
                raise BadOutput(f"report {p} is the input {inp}: not overwritten")
        if not p.exists():
            raise BadOutput(f"report {p} is a dangling link")
        if not p.is_file() or not _is_report_database(p):
            raise BadOutput(f"report {p} exists and is not a report database: not overwritten")
        if not os.access(p, os.W_OK):
            raise BadOutput(f"report {p} is read-only")
    folder = p.parent
    while not folder.exists():
        if folder.is_symlink():
            raise BadOutput(f"cannot write report {p}: {folder} is a dangling link")
        folder = folder.parent
    if not folder.is_dir():
        raise BadOutput(f"cannot write report {p}: {folder} is not a folder")
    if not os.access(folder, os.W_OK | os.X_OK):
        raise BadOutput(f"cannot write report {p}: folder {folder} is not writable")
    return p


class Layers:
    """Flattened, merged regions of one cell by kit layer name, plus the derived ones."""

    def __init__(self, ly: db.Layout, cell: db.Cell, R: Rules):
        self.ly, self.cell, self.R = ly, cell, R
        self._r = {}
        self._texts = {}

    def __getitem__(self, name):
        if name not in self._r:
            l, d = self.R.layer(name)
            li = self.ly.find_layer(l, d)
            reg = db.Region(self.cell.begin_shapes_rec(li)) if li is not None else db.Region()
            self._r[name] = reg.merged() if not name.endswith(".pin") else reg
        return self._r[name]

    def texts(self, name):
        if name not in self._texts:
            l, d = self.R.layer(name)
            li = self.ly.find_layer(l, d)
            out = []
            if li is not None:
                it = self.cell.begin_shapes_rec(li)
                while not it.at_end():
                    s = it.shape()
                    if s.is_text():
                        d = s.text.trans.disp
                        out.append((s.text_string, it.trans() * db.Point(d.x, d.y)))
                    it.next()
            self._texts[name] = out
        return self._texts[name]

    # derived layers, as the kit's LVS deck defines them
    @property
    def ptap(self):
        return (self["Activ"] & self["pSD"]) - self["NWell"]

    @property
    def ntap(self):
        return (self["Activ"] - self["pSD"]) & self["NWell"]

    @property
    def nplus(self):
        """N+ Activ in the substrate (NMOS source/drain)."""
        return (self["Activ"] - self["pSD"]) - self["NWell"]

    @property
    def pplus(self):
        """P+ Activ in NWell (PMOS source/drain)."""
        return (self["Activ"] & self["pSD"]) & self["NWell"]

    @property
    def ngate(self):
        return self["GatPoly"] & self.nplus

    @property
    def pgate(self):
        return self["GatPoly"] & self.pplus


def net_of_label(L: Layers, label: str):
    """Metal1/Metal2/GatPoly of the net carrying a Metal1 or Metal2 label, by flooding through
    Via1 and through Cont onto GatPoly (never through Activ: a check of gate nets)."""
    seeds = [p for n, p in L.texts("Metal1.text") if n == label]
    seeds2 = [p for n, p in L.texts("Metal2.text") if n == label]
    m1, m2, poly = db.Region(), db.Region(), db.Region()
    if not seeds and not seeds2:
        return None
    pts = lambda ps: db.Region([db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1) for p in ps])
    m1 = L["Metal1"].interacting(pts(seeds)) if seeds else db.Region()
    m2 = L["Metal2"].interacting(pts(seeds2)) if seeds2 else db.Region()
    cont_poly = L["Cont"] & L["GatPoly"]
    for _ in range(64):                     # bounded flood: at most 64 layer hops
        n1 = m1 + L["Metal1"].interacting(L["Via1"] & m2) + L["Metal1"].interacting(cont_poly & poly)
        n2 = m2 + L["Metal2"].interacting(L["Via1"] & n1)
        np_ = poly + L["GatPoly"].interacting(cont_poly & n1)
        n1, n2, np_ = n1.merged(), n2.merged(), np_.merged()
        if n1.area() == m1.area() and n2.area() == m2.area() and np_.area() == poly.area():
            break
        m1, m2, poly = n1, n2, np_
    return {"Metal1": m1, "Metal2": m2, "GatPoly": poly}


def ring_holes(ptap: db.Region) -> db.Region:
    """The inside of every closed ptap ring (holes of the merged tie polygons)."""
    out = db.Region()
    for poly in ptap.merged().each():
        for h in range(poly.holes()):
            out.insert(db.Polygon(list(poly.each_point_hole(h))))
    return out


class Report:
    """One KLayout report database, one category per rule, as the kit's decks write them.

    rules: the table the rule texts come from (default: rules/rules.csv)."""

    def __init__(self, name, gds: Path, ly: db.Layout, rules: Rules = None):
        self.R = rules
        self.db = rdb.ReportDatabase(name)
        self.db.original_file = str(gds)
        tops = ly.top_cells()
        self.db.top_cell_name = tops[0].name if len(tops) == 1 else ""
        self.dbu = ly.dbu
        self._cats, self._cells = {}, {}
        self.counts = {}

    def category(self, rule, text):
        if rule not in self._cats:
            c = self.db.create_category(rule)
            c.description = text
            self._cats[rule] = c
            self.counts[rule] = 0
        return self._cats[rule]

    def flag(self, rule, text, cell_name, shapes, note=None, one_item=False):
        """Low level: one item per shape under category `rule` described by `text` (one_item: one
        item holding every shape, one finding).  Checks call flag_rule, which takes the text from
        the table."""
        cat = self.category(rule, text)
        if cell_name not in self._cells:
            self._cells[cell_name] = self.db.create_cell(cell_name)
        cell = self._cells[cell_name]
        if isinstance(shapes, (db.Region, db.Edges, db.EdgePairs)):
            items = list(shapes.each())
        else:
            items = list(shapes) if isinstance(shapes, (list, tuple)) else [shapes]
        if not items:
            items = [db.Box()]
        for group in ([items] if one_item else [[s] for s in items]):
            item = self.db.create_item(cell.rdb_id(), cat.rdb_id())
            for s in group:
                if isinstance(s, (db.Polygon, db.Box, db.Edge, db.EdgePair)):
                    # the micron shape itself: wrapping it again (db.DPolygon(...)) rounds
                    # the marker to whole microns
                    item.add_value(s.to_dtype(self.dbu))
                else:
                    item.add_value(str(s))
            if note:
                item.add_value(note)
            self.counts[rule] += 1
        return 1 if one_item else len(items)

    def rule_text(self, rule) -> str:
        """'tall.a: <text of row check.tall.a, placeholders filled from the table>'."""
        if self.R is None:
            self.R = Rules()
        return f"{rule}: {self.R.message('check.' + rule)}"

    def flag_rule(self, rule, cell_name, shapes, note=None, one_item=False):
        """Flag shapes of cell_name under rule (e.g. 'tall.a').  The category text is the table's
        row check.<rule> with each {row} filled from the table; the check writes no number.
        note: an optional name (pin, net, layer, tie kind) stored on each item as text (a
        measured value may be part of it: the limit it is held against comes from the table).
        one_item: every shape in one item (one finding)."""
        if note is not None and not isinstance(note, str):
            raise TypeError(f"{rule}: a note names things; numbers come from the table ({note!r})")
        return self.flag(rule, self.rule_text(rule), cell_name, shapes, note=note, one_item=one_item)

    def save(self, path: Path):
        """Write the report to path (a .lyrdb that is not an input and not another kind of file;
        missing folders are created), or raise BadOutput.  Written whole or not at all."""
        path = check_report_path(path, [self.db.original_file])
        tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            self.db.save(str(tmp))
            os.replace(tmp, path)
        except (OSError, RuntimeError) as e:
            try:
                tmp.unlink()
            except OSError:
                pass
            why = e.strerror if isinstance(e, OSError) and e.strerror else _first_line(e)
            raise BadOutput(f"cannot write report {path}: {why}")
        return path

    def total(self):
        return sum(self.counts.values())
