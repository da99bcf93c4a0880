"""The netlist of a layout, extracted with klayout.db's LayoutToNetlist and the kit's connectivity.

Layers and connections as the kit's LVS deck derives them (libs.tech/klayout/tech/lvs/rule_decks:
general_derivations.lvs, general_connections.lvs): N+ Activ = Activ not under pSD, P+ Activ =
Activ under pSD; a 1.2 V NMOS gate is GatPoly over N+ Activ outside NWell, a PMOS gate GatPoly
over P+ Activ in NWell, neither under ThickGateOx; source/drain is the rest of that Activ next to
a gate; ptap = P+ Activ outside NWell, ntap = N+ Activ in NWell (neither under GatPoly); a source
butted against a tap joins it across their shared edge (nsd_ptap_abutt; the salicide block is not
read); Activ, GatPoly -> Cont -> Metal1 -> Via1 -> Metal2 -> ... -> TopMetal2; net names from the
text layers x/25.  Bodies are not connected to the supplies (no tap in a tapless cell): the
body terminal plays no part in `check dyn` and is dropped before any comparison.

Why klayout.db and not Magic for the netlist: one in-process extraction gives the devices, their
nets and each net's shapes (the coupling geometry needs the shapes; Magic names nets by position
and gives no shapes) in milliseconds per cell, and NetlistComparer names the nets from the
schematic (cdl/<cell>.cdl).  Magic gives the nodes' extracted capacitance (cideq.checks.dyn).
"""
from pathlib import Path

import klayout.db as db

from ..rules import Rules
from . import switch

CONDUCTORS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
METALS = CONDUCTORS[2:]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CDL_DIR = Path(__file__).resolve().parents[2] / "cdl"


class Extracted:
    """One top cell's netlist (flattened), its nets' shapes by conductor layer, and names."""

    def __init__(self, ly: db.Layout, cell: db.Cell, R: Rules):
        self.ly, self.cell, self.R = ly, cell, R
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        l2n.threads = 1
        get = lambda name: l2n.make_layer(self._li(name), name)
        text = lambda name: l2n.make_text_layer(self._li(name), name)
        activ, poly, cont, psd, nwell = (get(n) for n in ("Activ", "GatPoly", "Cont", "pSD", "NWell"))
        thick = get("ThickGateOx")
        metals = [get(n) for n in METALS]
        vias = [get(n) for n in VIAS]
        nact, pact = activ - psd, activ & psd
        gate = (poly & activ) - thick
        ngate, pgate = (gate & nact) - nwell, gate & pact & nwell
        nsd = (nact - nwell).interacting(ngate) - ngate
        psdf = (pact & nwell).interacting(pgate) - pgate
        sub = nact - nwell
        field = poly - activ                     # GatPoly outside the channel (and off any Activ)
        ptap, ntap = (pact - nwell) - poly, (nact & nwell) - poly
        # a source butted against a tap (the kit's cells): joined across their shared edge
        n_abut = (nsd.edges() & ptap.edges()).extended(0, 0, 1, 1, False)
        p_abut = (psdf.edges() & ntap.edges()).extended(0, 0, 1, 1, False)
        for name, r in (("ngate", ngate), ("pgate", pgate), ("nsd", nsd), ("psd", psdf), ("sub", sub),
                        ("field", field), ("ptap", ptap), ("ntap", ntap), ("n_abut", n_abut),
                        ("p_abut", p_abut)):
            l2n.register(r, name)
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(NMOS), {"SD": nsd, "G": ngate, "P": poly, "W": sub})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(PMOS), {"SD": psdf, "G": pgate, "P": poly, "W": nwell})
        for r in [nsd, psdf, poly, cont, sub, nwell, ptap, ntap, n_abut, p_abut] + metals + vias:
            l2n.connect(r)
        for a, b in [(nsd, cont), (psdf, cont), (poly, cont), (cont, metals[0]), (poly, field),
                     (ptap, cont), (ntap, cont), (nsd, n_abut), (n_abut, ptap), (psdf, p_abut),
                     (p_abut, ntap)]:
            l2n.connect(a, b)
        for lower, via, upper in zip(metals, vias, metals[1:]):
            l2n.connect(lower, via)
            l2n.connect(via, upper)
        for m, name in zip(metals, METALS):
            l2n.connect(m, text(f"{name}.text"))
        l2n.extract_netlist()
        nl = l2n.netlist()
        name_from_pins(nl)
        nl.flatten()
        for c in nl.each_circuit():
            for d in c.each_device():
                d.disconnect_terminal("B")
        nl.combine_devices()
        nl.make_top_level_pins()
        self.netlist = nl
        self.circuit = nl.circuit_by_name(cell.name)
        self._layers = {"Activ": [nsd, psdf], "GatPoly": [poly], "GatPoly.field": [field]}
        self._layers.update({n: [m] for n, m in zip(METALS, metals)})
        self._shapes = {}
        self.names = {}                  # extracted net name -> schematic name (where matched)

    def _li(self, name):
        l, d = self.R.layer(name)
        li = self.ly.find_layer(l, d)
        return li if li is not None else self.ly.layer(l, d)

    # ------------------------------------------------------------ nets
    def nets(self):
        return list(self.circuit.each_net()) if self.circuit else []

    def labelled(self):
        """Names of the nets carrying a label (the cell's ports)."""
        return sorted(n.name for n in self.nets() if n.name)

    def switches(self, key=None):
        """The transistors as switches, each net given by key(net) (default its name; a flat
        layout may give two nets one label: key=lambda n: n.cluster_id keeps them apart)."""
        key = key or (lambda n: n.expanded_name())
        out = []
        for d in (self.circuit.each_device() if self.circuit else []):
            kind = {NMOS: switch.N, PMOS: switch.P}.get(d.device_class().name)
            nets = [d.net_for_terminal(t) for t in ("G", "S", "D")]
            if kind and all(nets):
                out.append(switch.Switch(kind, *(key(n) for n in nets)))
        return out

    def net(self, name):
        """The net of an extracted name (a label, or $k for an unlabelled net)."""
        if not hasattr(self, "_by_name"):
            self._by_name = {n.expanded_name(): n for n in self.nets()}
        return self._by_name.get(name)

    def shapes(self, name, layer) -> db.Region:
        """The shapes of net `name` on a conductor layer, flat, merged (Activ: source/drain
        diffusion; GatPoly: all of the net's poly; GatPoly.field: its poly off Activ)."""
        key = (name, layer)
        if key not in self._shapes:
            net = self.net(name)
            self._shapes[key] = self.net_shapes(net, layer) if net is not None else db.Region()
        return self._shapes[key]

    def net_shapes(self, net, layer) -> db.Region:
        """The shapes of a net (object) on a conductor layer, flat, merged (as shapes)."""
        reg = db.Region()
        for r in self._layers[layer]:
            reg += self.l2n.shapes_of_net(net, r, True)
        return reg.merged()

    def devices_on(self, name):
        """[(device class, terminal, device parameters)] of the devices with a terminal on net name."""
        net = self.net(name)
        out = []
        if net is None:
            return out
        for tr in net.each_terminal():
            d = tr.device()
            dc = d.device_class()
            tname = dc.terminal_definitions()[tr.terminal_id()].name
            params = {p.name: d.parameter(p.name) for p in dc.parameter_definitions()}
            out.append((dc.name, tname, params))
        return out

    # ------------------------------------------------------------ schematic names
    def name_from(self, cdl: Path):
        """Name the nets from a schematic (NetlistComparer against `cdl`, bodies dropped); the
        names keep the schematic's spelling.  Returns True when the netlists match."""
        cdl = Path(cdl)
        if not cdl.is_file() or self.circuit is None:
            return False
        ref = db.Netlist()
        ref.read(str(cdl), db.NetlistSpiceReader())
        for c in ref.each_circuit():
            for d in c.each_device():
                d.disconnect_terminal("B")
        ref.combine_devices()
        cmp = db.NetlistComparer()
        for mine in (NMOS, PMOS):
            a, b = self.netlist.device_class_by_name(mine), ref.device_class_by_name(mine.upper())
            if a is not None and b is not None:
                cmp.same_device_classes(a, b)
        theirs = ref.circuit_by_name(self.cell.name.upper()) or ref.circuit_by_name(self.cell.name)
        if theirs is None:
            return False
        cmp.same_circuits(self.circuit, theirs)
        xref = db.NetlistCrossReference()
        ok = cmp.compare(self.netlist, ref, xref)
        spelling = {w.upper(): w for w in cdl.read_text().split()}
        for cp in xref.each_circuit_pair():
            for pair in xref.each_net_pair(cp):
                a, b = pair.first(), pair.second()
                if a is not None and b is not None and pair.status() == db.NetlistCrossReference.Match:
                    self.names[a.expanded_name()] = spelling.get(b.name, b.name)
        return ok

    def display(self, name):
        """The schematic name of an extracted net where matched, else its extracted name."""
        return self.names.get(name, name)


def base_name(net):
    """A net's label without the instance path a flattened block gives it and without the count
    name_from_pins adds ('$3.CK' -> 'CK', 'VDD~2' -> 'VDD')."""
    return net.rsplit(".", 1)[-1].split("~")[0]


def name_from_pins(nl: db.Netlist):
    """Name every unnamed net of a hierarchical netlist after a placed cell's pin it joins
    (bottom up; a second net of one name in a circuit gets ~2, ...), so that a block's rails,
    which join in the block and carry no label of their own there, are VDD and VSS."""
    for c in nl.each_circuit_bottom_up():
        used = {n.name for n in c.each_net() if n.name}
        for n in c.each_net():
            if n.name:
                continue
            for scp in n.each_subcircuit_pin():
                inner = scp.subcircuit().circuit_ref().net_for_pin(scp.pin_id())
                if inner is not None and inner.name:
                    name, k = base_name(inner.name), 1
                    cand = name
                    while cand in used:
                        k += 1
                        cand = f"{name}~{k}"
                    n.name = cand
                    used.add(cand)
                    break


def extract(ly, cell, R: Rules = None, cdl_dir: Path = CDL_DIR) -> Extracted:
    """The extraction of `cell`, its nets named from cdl_dir/<cell>.cdl when that schematic matches."""
    ex = Extracted(ly, cell, R or Rules())
    if cdl_dir is not None:
        ex.name_from(Path(cdl_dir) / f"{cell.name}.cdl")
    return ex
