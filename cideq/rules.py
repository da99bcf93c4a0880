"""The one rule table (rules/rules.csv).

Kit rows are read by script from the kit's own files; project rows carry
source `cideq` and say why in their meaning.  `fill()` rewrites the kit rows
and keeps the project rows as they are; `drift()` re-reads the kit and lists
every kit row whose value or text differs from the committed table.
"""
import csv
import json
import re
from pathlib import Path

from . import kit

TABLE = Path(__file__).resolve().parent.parent / "rules" / "rules.csv"
COLUMNS = ["rule", "value", "unit", "source", "reference", "meaning"]
_JSON_NAME = "sg13g2_tech_default.json"


class RuleError(KeyError):
    pass


# ---------------------------------------------------------------- reading the kit
def _deck_texts():
    """{rule name: message} from the `.output("Rule", "message")` calls of every deck.

    Interpolations like #{gat_a_value} are resolved to the JSON key the deck
    assigned them from, and shown as that key's value.
    """
    values = json.loads(kit.path(kit.RULE_JSON).read_text())["drc_rules"]
    texts = {}
    decks = sorted(kit.path(kit.RULE_DECKS).rglob("*.drc"))
    assign = re.compile(r"(\w+)\s*=\s*drc_rules\[['\"](\w+)['\"]\]")
    out = re.compile(r"""\.output\(\s*['"]([A-Za-z0-9_.]+)['"]\s*,\s*\n?\s*(['"])(.*?)\2\s*\)""", re.S)
    for deck in decks:
        src = deck.read_text(errors="replace")
        var = {m.group(1): m.group(2) for m in assign.finditer(src)}
        for m in out.finditer(src):
            name, msg = m.group(1), " ".join(m.group(3).split())

            def sub(mm):
                key = var.get(mm.group(1))
                return str(values.get(key, mm.group(0))) if key else mm.group(0)

            msg = re.sub(r"#\{(\w+)\}", sub, msg)
            # main-deck texts read the JSON; keep the first one found per rule
            texts.setdefault(name, (msg, deck.relative_to(kit.root()).as_posix()))
    return texts


def _unit(key, text):
    if key.endswith("_nr") or "number" in text.lower():
        return "count"
    if "µm²" in text or "um²" in text or "area" in text.lower():
        return "um2"
    return "um"


def _rule_name(key):
    return key.replace("_", ".", 1)


def _lef_rows():
    rows = []
    tech = kit.path(kit.TECH_LEF)
    layer, seen = None, set()
    for line in tech.read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "LAYER" and len(w) == 2:
            layer = w[1]
        elif w[0] == "END" and layer and len(w) == 2 and w[1] == layer:
            layer = None
        elif (layer, w[0]) in seen:
            continue            # a spacing table repeats WIDTH: the first one is the layer's
        elif layer in ("Metal1", "Metal2", "Metal3") and w[0] in ("PITCH", "WIDTH", "OFFSET", "DIRECTION"):
            seen.add((layer, w[0]))
            val = w[1].rstrip(";")
            unit = "" if w[0] == "DIRECTION" else "um"
            rows.append([f"LEF.{layer}.{w[0].lower()}", val, unit, "kit",
                         f"{kit.TECH_LEF}:LAYER {layer} {w[0]}",
                         f"tech LEF: {layer} routing {w[0].lower()}"])
        elif layer in ("Via1", "Cont") and w[0] == "WIDTH":
            seen.add((layer, w[0]))
            rows.append([f"LEF.{layer}.width", w[1].rstrip(";"), "um", "kit",
                         f"{kit.TECH_LEF}:LAYER {layer} WIDTH", f"tech LEF: {layer} cut width"])
    src = kit.path(kit.CELL_LEF).read_text()
    m = re.search(r"SITE\s+(\w+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", src, re.S)
    rows.append(["LEF.CoreSite.width", m.group(2), "um", "kit", f"{kit.CELL_LEF}:SITE {m.group(1)} SIZE",
                 "kit standard-cell site width"])
    rows.append(["LEF.CoreSite.height", m.group(3), "um", "kit", f"{kit.CELL_LEF}:SITE {m.group(1)} SIZE",
                 "kit standard-cell site height (row height of sg13g2_stdcell)"])
    return rows


LYP = "libs.tech/klayout/tech/sg13g2.lyp"


def _layer_rows():
    """One row per layer of the kit's layer table (sg13g2.lyp), in its order: every layer the
    kit defines is a layer a cideq check accepts (base.load refuses the others by name)."""
    import xml.etree.ElementTree as ET
    rows = []
    for p in ET.parse(kit.path(LYP)).getroot().iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        m = re.fullmatch(r"\s*(\d+)/(\d+)\s*(@.*)?", src or "")
        if not name or not m:
            continue            # a group entry or a wildcard source names no GDS layer
        rows.append([f"layer.{name.strip()}", f"{m.group(1)}/{m.group(2)}", "gds", "kit",
                     f"{LYP}:{name.strip()}", f"GDS layer/datatype of {name.strip()}"])
    return rows


# ---------------------------------------------------------------- capacitance data of the kit
MAGIC_EXTRACT = "libs.tech/magic/ihp-sg13g2-extract.tech"
MOS_PARM = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
MOS_CORNERS = "libs.tech/ngspice/models/cornerMOSlv.lib"
# Magic's type groups (nominal section, variants ()) by kit layer; Activ is the source/drain
# diffusion (alldifflvnonfet), GatPoly the poly outside the channel (allpoly: fet types excluded)
PEX_TYPES = {"Activ": "alldifflvnonfet", "GatPoly": "allpoly", "Metal1": "allm1", "Metal2": "allm2",
             "Metal3": "allm3", "Metal4": "allm4", "Metal5": "allm5", "TopMetal1": "allm6",
             "TopMetal2": "allm7"}
# conductor pairs with no conductor between them (upper, lower): the overlaps `check dyn` counts
PEX_ADJACENT = [("Metal1", "Activ"), ("Metal1", "GatPoly"), ("Metal2", "Metal1"), ("Metal3", "Metal2"),
                ("Metal4", "Metal3"), ("Metal5", "Metal4"), ("TopMetal1", "Metal5"),
                ("TopMetal2", "TopMetal1")]
# the PSP parameters of the 1.2 V devices that give the capacitance of a node's own terminals
MOS_MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
MOS_PARAMS = {"toxo": ("m", "gate oxide thickness"), "epsroxo": ("", "relative permittivity of the gate oxide"),
              "cjorbot": ("F/m2", "zero-bias junction capacitance per area of source/drain"),
              "cjorsti": ("F/m", "zero-bias junction capacitance per length of source/drain edge (STI)")}


def _pex_rows():
    """The nominal parasitic capacitance table of the kit's Magic extraction (variants (), the
    section `magic_extract` uses): sidewall c and offset per layer, overlap per adjacent pair."""
    src = kit.path(MAGIC_EXTRACT).read_text().splitlines()
    start = src.index("variants ()")
    end = next(i for i in range(start + 1, len(src)) if src[i].startswith("variants"))
    layer_of = {t: l for l, t in PEX_TYPES.items()}
    ref = f"{MAGIC_EXTRACT}:variants ()"
    rows = []
    halo = next(l.split()[1] for l in src if l.split()[:1] == ["sidehalo"])
    rows.append(["PEX.sidehalo", halo, "um", "kit", f"{MAGIC_EXTRACT}:sidehalo",
                 "Magic: distance up to which facing edges couple (sidewall capacitance)"])
    side, over = {}, {}
    for line in src[start:end]:
        w = line.split()
        if w[:1] == ["defaultsidewall"] and w[1].split(",")[0] in layer_of:
            side[layer_of[w[1].split(",")[0]]] = (w[3], w[4] if len(w) > 4 else "0", " ".join(w))
        elif w[:1] == ["defaultoverlap"] and len(w) == 6:
            a, b = layer_of.get(w[1].split(",")[0]), layer_of.get(w[3].split(",")[0])
            if (a, b) in PEX_ADJACENT:
                over[(a, b)] = (w[5], " ".join(w))
    for layer in PEX_TYPES:
        if layer in side:
            c, off, text = side[layer]
            rows.append([f"PEX.{layer}.sidewall", c, "aF/um", "kit", f"{ref} {text}",
                         f"Magic: sidewall coupling of two facing {layer} edges, C = c × run / (separation + offset)"])
            rows.append([f"PEX.{layer}.sidewall_offset", off, "um", "kit", f"{ref} {text}",
                         f"Magic: offset added to the separation of two facing {layer} edges"])
    for a, b in PEX_ADJACENT:
        if (a, b) in over:
            c, text = over[(a, b)]
            rows.append([f"PEX.{a}/{b}.overlap", c, "aF/um2", "kit", f"{ref} {text}",
                         f"Magic: parallel-plate capacitance of {a} over {b} per overlap area"])
    return rows


def _spice_params(text):
    """{name: value text} of `name = value` pairs (a value may be a quoted expression)."""
    return {m.group(1).lower(): m.group(2).strip("'")
            for m in re.finditer(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", text)}


def _evaluate(expr, params):
    """A model expression of numbers, + - * / ( ) and parameter names (pre_layout = 0, corner
    parameters from `params`)."""
    names = dict(params, pre_layout="0")
    py = re.sub(r"[A-Za-z_]\w*", lambda m: f"({names[m.group(0).lower()]})"
                if m.group(0).lower() in names else m.group(0), expr)
    if not re.fullmatch(r"[\d.eE+\-*/() ]+", py):
        raise ValueError(f"cannot evaluate model expression {expr!r}")
    return float(eval(py, {"__builtins__": {}}))


def _mos_rows(corner="mos_ss"):
    """PSP capacitance parameters of the 1.2 V NMOS/PMOS at `corner` (cornerMOSlv.lib's
    parameters, pre_layout = 0), one row each."""
    corners = kit.path(MOS_CORNERS).read_text()
    m = re.search(rf"^\.LIB\s+{corner}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    cparams = _spice_params(m.group(1))
    rows = []
    parm = kit.path(MOS_PARM).read_text()
    for dev, model in MOS_MODELS.items():
        m = re.search(rf"^\.model\s+{model}\s+\S+(.*?)(?=^\.model|\Z)", parm, re.M | re.S)
        block = _spice_params(m.group(1).replace("\n+", " "))
        for name, (unit, what) in MOS_PARAMS.items():
            val = _evaluate(block[name], cparams)
            rows.append([f"MOS.{dev}.{name}", f"{val:.6g}", unit, "kit",
                         f"{MOS_PARM}:.model {model} {name}; {MOS_CORNERS}:{corner}",
                         f"PSP model of {dev} at {corner}: {what}"])
    return rows


def kit_rows():
    values = json.loads(kit.path(kit.RULE_JSON).read_text())["drc_rules"]
    texts = _deck_texts()
    rows, seen = [], set()
    for key, val in values.items():
        name = _rule_name(key)
        text, deck = texts.get(name, ("", ""))
        ref = f"{kit.RULE_JSON.split('/')[-1]}:{key}" + (f"; {deck}" if deck else "")
        rows.append([name, str(val), _unit(key, text), "kit", ref, text])
        seen.add(name)
    for name, (text, deck) in sorted(texts.items()):
        if name in seen:
            continue
        m = re.search(r"=\s*([0-9.]+)\s*$", text)   # maximal-deck texts state their number
        val = m.group(1) if m else ""
        rows.append([name, val, _unit(name, text) if val else "", "kit", deck, text])
    return rows + _lef_rows() + _layer_rows() + _pex_rows() + _mos_rows()


# ---------------------------------------------------------------- the table
def read(table=TABLE):
    with open(table, newline="") as f:
        return list(csv.DictReader(f))


def write(rows, table=TABLE):
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(COLUMNS)
        w.writerows(rows)


def fill(table=TABLE):
    """Rewrite the kit rows from the kit; keep the project rows as committed."""
    project = []
    if table.exists():
        project = [[r[c] for c in COLUMNS] for r in read(table) if r["source"] != "kit"]
    write(kit_rows() + project, table)
    return table


def drift(table=TABLE):
    """Kit rows whose committed value/text no longer equals the kit's."""
    fresh = {r[0]: r for r in kit_rows()}
    old = {r["rule"]: r for r in read(table) if r["source"] == "kit"}
    diffs = []
    for name in sorted(set(fresh) | set(old)):
        a, b = old.get(name), fresh.get(name)
        if a is None or b is None:
            diffs.append((name, a and a["value"], b and b[1]))
        elif [a[c] for c in COLUMNS] != b:
            diffs.append((name, a["value"], b[1]))
    return diffs


class Rules:
    """Lookup by deck name (Gat.a) or JSON key (Gat_a); numbers in µm."""

    def __init__(self, table=TABLE):
        self.table = Path(table)
        self.rows = {r["rule"]: r for r in read(table)}

    def row(self, name):
        if name in self.rows:
            return self.rows[name]
        alt = _rule_name(name)
        if alt in self.rows:
            return self.rows[alt]
        raise RuleError(f"no rule named {name!r} in {self.table.name}")

    def __call__(self, name) -> float:
        r = self.row(name)
        if r["value"] == "":
            raise RuleError(f"rule {name} has no number: {r['meaning']}")
        return float(r["value"])

    def nm(self, name) -> int:
        """Value in database units (1 nm)."""
        return round(self(name) * 1000)

    def text(self, name) -> str:
        return self.row(name)["value"]

    def message(self, name) -> str:
        """The text of a check rule row (check.tall.a, ...) with every {row} filled with that
        row's value as the table writes it: a message's numbers come from the table only."""
        return fill_text(self.text(name), self, name)

    def layer(self, name):
        """(layer, datatype) of a kit layer, e.g. 'Activ' or 'Metal1.pin'."""
        key = name if "." in name else name + ".drawing"
        l, d = self.row("layer." + key)["value"].split("/")
        return int(l), int(d)


PLACEHOLDER = re.compile(r"\{([^{}]*)\}")


def fill_text(text, R, where="") -> str:
    """text with each {name} replaced by the value of table row `name` (as written in the table)."""
    def sub(m):
        try:
            val = R.text(m.group(1))
        except RuleError:
            raise RuleError(f"{where}: {{{m.group(1)}}} is not a row of {R.table.name}") from None
        if val == "":
            raise RuleError(f"{where}: {{{m.group(1)}}} has no value in {R.table.name}")
        return val
    return PLACEHOLDER.sub(sub, text)


def show(name, table=TABLE):
    R = Rules(table)
    r = R.row(name)
    val = f"{r['value']} {r['unit']}".strip() if r["value"] else "(no number)"
    out = f"{r['rule']}: {val}\n"
    if PLACEHOLDER.search(r["value"]):
        out += f"  = {R.message(r['rule'])}\n"
    return out + f"  {r['meaning']}\n  source: {r['source']}  reference: {r['reference']}"
