"""Shared plumbing of cideq's Region checks: layers, derived regions, the report database."""
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from ..rules import Rules

# layers every check reads, by kit name
LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Via1", "Metal2", "Metal2.pin",
          "pSD", "NWell", "ThickGateOx", "prBoundary.boundary"]
TEXTS = ["Metal1.text", "Metal2.text"]


class BadInput(ValueError):
    pass


def load(gds: Path):
    gds = Path(gds)
    if not gds.exists():
        raise BadInput(f"no such GDS: {gds}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise BadInput(f"cannot read {gds}: {e.args[0].splitlines()[0]}")
    return ly


def foreign_layers(ly: db.Layout, R: Rules):
    """(layer, datatype) pairs in the layout that are not kit layers of the table."""
    known = {tuple(map(int, r["value"].split("/"))) for name, r in R.rows.items() if name.startswith("layer.")}
    lyp = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        lyp.add((info.layer, info.datatype))
    return sorted(lyp - known)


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
    """One KLayout report database, one category per rule, as the kit's decks write them."""

    def __init__(self, name, gds: Path, ly: db.Layout):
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

    def flag(self, rule, text, cell_name, shapes):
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
        for s in items:
            item = self.db.create_item(cell.rdb_id(), cat.rdb_id())
            if isinstance(s, (db.Polygon, db.Box, db.Edge, db.EdgePair)):
                # the micron shape itself: wrapping it again (db.DPolygon(...)) rounds
                # the marker to whole microns
                item.add_value(s.to_dtype(self.dbu))
            else:
                item.add_value(str(s))
            self.counts[rule] += 1

    def save(self, path: Path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.db.save(str(path))
        return path

    def total(self):
        return sum(self.counts.values())
