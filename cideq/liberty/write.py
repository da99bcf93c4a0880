"""Liberty text: a small group tree, its writer and a reader for the same subset.

The tree is what `char.py` builds and what `check.py` compares: a `Group` has a
type (`cell`), arguments (`("cideq_inv_1",)`), attributes in order and child
groups in order.  Attribute values are

* simple attributes (`area : 5.44;`)            -> `Simple(value)`
* complex attributes (`index_1 ("0.1, 0.2");`)  -> `Complex([args...])`

Numbers stay strings in the tree; `numbers()` turns a value into floats.
The reader handles the subset the kit's stdcell Liberty files use (groups,
simple and complex attributes, quoted strings, `\\` line continuations,
C comments), which is enough to read both the kit's files and ours.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Simple:
    value: str

    def __eq__(self, other):
        return isinstance(other, Simple) and self.value == other.value


@dataclass
class Complex:
    args: list

    def __eq__(self, other):
        return isinstance(other, Complex) and self.args == other.args


@dataclass
class Group:
    type: str
    args: tuple = ()
    attrs: list = field(default_factory=list)     # [(name, Simple|Complex)]
    groups: list = field(default_factory=list)    # [Group]

    # -- building -------------------------------------------------------
    def set(self, name, value):
        """Simple attribute; `value` is written as is (str) or formatted (number)."""
        self.attrs.append((name, Simple(fmt(value) if not isinstance(value, str) else value)))
        return self

    def cplx(self, name, *args):
        self.attrs.append((name, Complex([a if isinstance(a, str) else fmt(a) for a in args])))
        return self

    def add(self, g: "Group") -> "Group":
        self.groups.append(g)
        return g

    # -- reading --------------------------------------------------------
    def get(self, name, default=None):
        for n, v in self.attrs:
            if n == name:
                return v.value if isinstance(v, Simple) else v.args
        return default

    def find(self, type_, *args):
        """Child groups of `type_`, optionally with the given first arguments."""
        out = []
        for g in self.groups:
            if g.type == type_ and tuple(g.args[:len(args)]) == tuple(args):
                out.append(g)
        return out

    def one(self, type_, *args):
        found = self.find(type_, *args)
        if len(found) != 1:
            raise KeyError(f"{self.type}({', '.join(self.args)}): "
                           f"{len(found)} groups {type_}{args}")
        return found[0]

    @property
    def name(self):
        return self.args[0] if self.args else ""


def fmt(x) -> str:
    """Numbers as written in our Liberty: 6 significant digits, no trailing noise."""
    if isinstance(x, bool):
        return "true" if x else "false"
    if isinstance(x, int):
        return str(x)
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def num_list(values) -> str:
    return ", ".join(fmt(v) for v in values)


def numbers(value) -> list[float]:
    """All floats in an attribute value (a string or a list of strings)."""
    if isinstance(value, list):
        out = []
        for v in value:
            out += numbers(v)
        return out
    out = []
    for tok in re.split(r"[,\s]+", str(value).strip().strip('"')):
        if tok:
            out.append(float(tok))
    return out


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, rows) of a timing/power table group (index_2 may be [])."""
    i1 = numbers(g.get("index_1", []))
    i2 = numbers(g.get("index_2", []))
    flat = numbers(g.get("values", []))
    if i2:
        rows = [flat[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
    else:
        rows = [flat]
    return i1, i2, rows


# ---------------------------------------------------------------- writer --

_BARE = re.compile(r"^[A-Za-z0-9_.+\-]+$")


def _arg(a: str) -> str:
    return a if (_BARE.match(a) or a.startswith('"')) else f'"{a}"'


def write(g: Group, indent: int = 0) -> str:
    pad = "  " * indent
    lines = [f"{pad}{g.type} ({', '.join(_arg(a) for a in g.args)}) {{"]
    for name, v in g.attrs:
        if isinstance(v, Simple):
            lines.append(f"{pad}  {name} : {v.value};")
        elif name == "values" and len(v.args) > 1:
            rows = ", \\\n".join(f'{pad}    "{a}"' for a in v.args)
            lines.append(f"{pad}  {name} ( \\\n{rows} \\\n{pad}  );")
        else:
            lines.append(f"{pad}  {name} ({', '.join(_q(a) for a in v.args)});")
    for c in g.groups:
        lines.append(write(c, indent + 1))
    lines.append(f"{pad}}}")
    return "\n".join(lines)


def _q(a: str) -> str:
    return a if a.startswith('"') or re.match(r"^-?[0-9.eE+\-]+$", a) else f'"{a}"'


def write_file(g: Group, path: Path, header: str = "") -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + write(g) + "\n")
    return path


# ---------------------------------------------------------------- reader --

_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class ParseError(ValueError):
    pass


def _tokens(text: str):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    text = re.sub(r"//[^\n]*", " ", text)
    return _TOK.findall(text)


def parse(text: str) -> Group:
    """The top group (`library`) of a Liberty text."""
    toks = _tokens(text)
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') and t.endswith('"') else t

    def parse_group(name):
        nonlocal pos
        # after NAME: '(' args ')' '{'
        args = parse_args()
        if toks[pos] != "{":
            raise ParseError(f"expected {{ after {name}")
        pos += 1
        g = Group(name, tuple(unq(a) for a in args))
        while toks[pos] != "}":
            item = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";" and toks[pos] != "}":
                    val.append(toks[pos])
                    pos += 1
                if toks[pos] == ";":
                    pos += 1
                v = " ".join(val)
                g.attrs.append((item, Simple(v)))
            elif toks[pos] == "(":
                save = pos
                args = parse_args()
                if pos < len(toks) and toks[pos] == "{":
                    pos = save
                    g.groups.append(parse_group(item))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs.append((item, Complex([unq(a) for a in args])))
            else:
                raise ParseError(f"unexpected token {toks[pos]!r} after {item!r}")
        pos += 1
        return g

    def parse_args():
        nonlocal pos
        if toks[pos] != "(":
            raise ParseError(f"expected ( at token {pos}: {toks[pos]!r}")
        pos += 1
        args, cur = [], []
        while toks[pos] != ")":
            if toks[pos] == ",":
                args.append(" ".join(cur))
                cur = []
            else:
                cur.append(toks[pos])
            pos += 1
        pos += 1
        if cur:
            args.append(" ".join(cur))
        return args

    if not toks:
        raise ParseError("empty Liberty text")
    name = toks[pos]
    pos += 1
    return parse_group(name)


def read(path) -> Group:
    return parse(Path(path).read_text())
