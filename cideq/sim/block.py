"""A block of library cells (a structural Verilog netlist such as flow/div16/div16.v) as
one ngspice deck of Magic-extracted cells (cideq.sim.divbench.netlist: pre_layout=0,
floating wells and substrate tied as the row's taps tie them).

* read_verilog(path)            -> Module: ports (name, direction) and instances
                                   (name, cell, {pin: net}) in file order
* deck(module, ...)             -> the deck text: the cells' subcircuits included, one X line
                                   per instance, sources, loads and .ic lines given by the
                                   caller, Gear, a fixed maximum step, ASCII raw output
* run(folder, text)             -> divbench.run_deck: one ngspice process, one thread, one
                                   folder per run

The wiring between the cells is ideal (the routed nets' RC is not in the deck); supplies
are one VDD and VSS (node 0).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import divbench
from .extract import subckt_ports


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple                 # ((pin, net), ...)

    @property
    def pin_map(self):
        return dict(self.pins)


@dataclass(frozen=True)
class Module:
    name: str
    ports: tuple                # ((port, "input" / "output"), ...)
    instances: tuple            # Instance, in file order

    def instance(self, name):
        for i in self.instances:
            if i.name == name:
                return i
        raise KeyError(f"{self.name}: no instance {name}")

    def of_cell(self, cell):
        return [i for i in self.instances if i.cell == cell]


_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)


def read_verilog(path) -> Module:
    """The one module of a structural netlist: named port connections only (.PIN(net)),
    scalar nets; anything else is an error, not a guess."""
    text = _COMMENT.sub("", Path(path).read_text())
    m = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise ValueError(f"{path}: no module")
    name, header, body = m.group(1), m.group(2), m.group(3)
    order = [p.strip() for p in header.split(",") if p.strip()]
    dirs = {}
    for d, names in re.findall(r"\b(input|output)\s+([^;]+);", body):
        for n in names.split(","):
            dirs[n.strip()] = d
    if set(dirs) != set(order):
        raise ValueError(f"{path}: ports {order} and declarations {sorted(dirs)} differ")
    insts = []
    for stmt in body.split(";"):
        stmt = stmt.strip()
        if not stmt or re.match(r"(input|output|wire)\b", stmt):
            continue
        mi = re.match(r"(\w+)\s+(\w+)\s*\((.*)\)$", stmt, re.S)
        if not mi:
            raise ValueError(f"{path}: cannot read {stmt!r}")
        conns = re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", mi.group(3))
        if len(conns) != mi.group(3).count("."):
            raise ValueError(f"{path}: instance {mi.group(2)}: only .PIN(net) connections are read")
        insts.append(Instance(mi.group(2), mi.group(1), tuple(conns)))
    return Module(name, tuple((p, dirs[p]) for p in order), tuple(insts))


def cell_netlist(cell: str) -> Path:
    """The extracted subcircuit of a library cell (cideq_<short> from build/<short>.gds)."""
    short = cell[len("cideq_"):] if cell.startswith("cideq_") else cell
    return divbench.netlist(cell, gds=f"{short}.gds")


def x_line(inst: Instance, spice: Path, ties=None) -> str:
    """X line of one instance: its nets, VDD/VSS on the supplies; `ties` {pin: net}
    overrides a pin's net (a damaged copy)."""
    conn = dict(inst.pins)
    conn.update(ties or {})
    conn.setdefault("VDD", "vdd")
    conn.setdefault("VSS", "vss")
    return divbench._inst(inst.name, spice, inst.cell, conn)


def deck(module: Module, corner: str, temp: float, sources: list, loads: dict, tstop: float,
         step: float, save: list, ic: dict | None = None, ties: dict | None = None,
         title: str = "", options: str = divbench.OPTIONS) -> str:
    """One transient of the whole module.  sources: SPICE lines driving its input ports;
    loads {net: F}; save: node names written to out.raw; ic {node: V} (.ic); ties
    {instance: {pin: net}} rewires pins of some instances (damaged copies); options: the
    .option line (default the bench's: Gear, reltol 1e-5)."""
    models, vdd = divbench.CORNERS[corner]
    cells = sorted({i.cell for i in module.instances})
    spice = {c: cell_netlist(c) for c in cells}
    lines = [f"* {module.name}: {title or 'block transient'} ({corner} {temp:g} C), written by cideq.sim.block",
             f".lib {kit.path(kit.MOS_LIB)} {models}"]
    lines += [f".include {spice[c]}" for c in cells]
    lines += [f".temp {temp:g}", f".option {options}", f"Vdd vdd 0 {vdd:g}"]
    lines += list(sources)
    ties = ties or {}
    unknown = set(ties) - {i.name for i in module.instances}
    if unknown:
        raise ValueError(f"ties on unknown instances {sorted(unknown)}")
    lines += [x_line(i, spice[i.cell], ties.get(i.name)) for i in module.instances]
    lines += [f"Cload_{n} {n} 0 {c:.6e}" for n, c in loads.items()]
    if ic:
        lines.append(".ic " + " ".join(f"v({n})={v:g}" for n, v in ic.items()))
    vec = " ".join(f"v({n})" for n in save)
    lines += [f".tran {step:.6e} {tstop:.6e}", ".control", f"save {vec}", "run",
              "set filetype=ascii", f"write out.raw {vec}", ".endc", ".end", ""]
    return "\n".join(lines)


def instance_node(module: Module, inst: str, schematic_net: str) -> str:
    """The deck's name of an instance's internal node, given by its schematic name
    (cdl/<cell>.cdl), through KLayout's comparison of the extracted netlist."""
    i = module.instance(inst)
    spice = cell_netlist(i.cell)
    names = divbench.schematic_names(spice, divbench.repo_root() / "cdl" / f"{i.cell}.cdl", i.cell)
    if not names:
        raise ValueError(f"extracted {i.cell} does not match cdl/{i.cell}.cdl")
    hits = [n for n, s in names.items() if s.upper() == schematic_net.upper()]
    if len(hits) != 1:
        raise ValueError(f"{i.cell}: schematic net {schematic_net} maps to {hits}")
    ports = {p.lower() for p in subckt_ports(spice, i.cell)}
    if hits[0] in ports:
        raise ValueError(f"{i.cell}: {schematic_net} is a port, not an internal node")
    return f"x{inst}.{hits[0]}".lower()


def run(folder, text) -> dict:
    return divbench.run_deck(Path(folder), text)
