"""Switch-level analysis of an extracted cell: which nets a clock phase leaves held by nothing.

The rule (`cideq check dyn`, docs/check_dyn.md):

- A transistor is a switch between its source and drain.  An NMOS conducts when its gate is 1,
  a PMOS when its gate is 0.  A transistor whose gate is on its own source or drain and whose
  gate net is no supply (diode connected, e.g. the tie cells' n1) conducts: any disturbance that
  moves the net away from the supply behind it turns it on and pulls the net back.  One whose
  gate is on a supply is gated by that supply's value like any other.
- In a phase the clock net has one value (CK low: 0, CK high: 1), VDD is 1 and VSS 0.  Every other
  gate holds a data value, 0 or 1, unknown; each net takes one value (all transistors gated by a
  net see the same value).  A gate tied to VDD or VSS is fixed: an NMOS gated by VSS (the leaker
  of cideq_tspc_div2_2, gate and source on VSS) never conducts; switch level ignores its
  off-current, as it ignores every leakage.
- A net is *forced* to v in a phase when, for every assignment of the data gates, it is connected
  through conducting transistors to a supply or forced net of value v and to none of the other
  value.  Forced nets are found to a fixed point: a buffered or inverted clock (the local ckb/ckp
  of cideq_msr_div2) is forced in both phases and then gates its transmission gates like the clock
  itself.  A net forced to opposite values in the two phases *follows the clock*.
- A net is *held* in a phase when every assignment of the data gates connects it through
  conducting transistors to a supply or to a forced net.  A latch node held through its feedback
  inverter is held: whatever the data, the inverter's pull-up or pull-down conducts.
- A *dynamic node* is an observed net that some phase leaves not held (floating for some data).
  Observed: a gate of some transistor, or a labelled net the cell drives (its output).  A net
  only between channels (a stack's inner node) is read by no gate.  A labelled net that no chain
  of channels, whatever their gates, joins to a supply is an input, held by its driver (a pin on
  gates only, or a pass-gate input such as a mux's data pin); the supplies and the clock are
  driven.  A gate net on no channel and without a label (a gate whose contact is missing) is held
  by nothing in any phase.

- The level a dynamic node floats at.  The clock edge into a phase leaves it floating at the
  value it held in the other phase under the same data values (data keep their value across the
  edge: they move after it, in response to it): A of the TSPC floats in CK high only when QB = 0,
  and with QB = 0 CK low held it at 1.  A node forced in the other phase (B, precharged to 1 while
  CK is low) floats at the forced value.  No single value (not held there either): any level.
- Exposed: the clock's own edge pushes a coupled node toward the clock's new value (up at the
  rising edge).  A node that can float only at that value is pushed past its rail, which strengthens
  its level: the clock does not disturb it.  A node that can float at the other level (QB of the
  TSPC, at 1 when CK falls) is exposed.  Any other aggressor (a buffered clock switches after the
  data may have moved) exposes every dynamic node.

Data values are free per net, checked against each other one level deep only: an assignment in
which a data gate the cell drives (an inverted select, a buffered signal) takes a value its own
channel group surely gives the other way is dropped (`consistent`); deeper relations are not
followed.  So the analysis may call a node dynamic or exposed that a full logic analysis would
find held or undisturbed, never the reverse (given data that keep their value across the edge),
and a static CMOS cell, whose every net has a pull-up or a pull-down for every
input, has none.
"""
from dataclasses import dataclass
from itertools import product

N, P = "n", "p"
ON = {N: 1, P: 0}               # the gate value that makes the switch conduct
MAX_FREE = 16                   # data gates of one channel group enumerated at most (2^16 assignments)


@dataclass(frozen=True)
class Switch:
    kind: str                   # N or P
    gate: str
    a: str                      # source and drain (order does not matter)
    b: str


class TooManyGates(ValueError):
    pass


def conducts(sw: Switch, values: dict, assigned: dict = None):
    """True, False, or None when the gate's value is not known.  values: supplies, clock and forced
    nets; assigned: one assignment of the data gates (a diode-connected switch conducts whatever it)."""
    v = values.get(sw.gate)
    if v is not None:
        return v == ON[sw.kind]
    if sw.gate in (sw.a, sw.b):
        return True
    if assigned is not None and sw.gate in assigned:
        return assigned[sw.gate] == ON[sw.kind]
    return None


def groups(switches, values: dict):
    """Channel groups of the nets without a value: nets joined by switches that may conduct, each
    with its switches (the ones that touch it) and the valued nets it reaches (its terminals)."""
    adj = {}
    for sw in switches:
        if conducts(sw, values) is not False:
            adj.setdefault(sw.a, []).append(sw)
            adj.setdefault(sw.b, []).append(sw)
    seen, out = set(), []
    for start in adj:
        if start in values or start in seen:
            continue
        nets, sws, stack = {start}, set(), [start]
        while stack:
            n = stack.pop()
            for sw in adj[n]:
                sws.add(sw)
                for m in (sw.a, sw.b):
                    if m not in nets and m not in values:
                        nets.add(m)
                        stack.append(m)
        seen |= nets
        out.append((nets, sws))
    return out


def _reach(nets, on, values):
    """{net: set of values reached} through the conducting switches `on`, for every net of the group."""
    adj = {}
    for sw in on:
        adj.setdefault(sw.a, []).append(sw.b)
        adj.setdefault(sw.b, []).append(sw.a)
    out = {}
    for start in nets:
        if start in out:
            continue
        comp, stack, got = {start}, [start], set()
        while stack:
            n = stack.pop()
            for m in adj.get(n, ()):
                if m in values:
                    got.add(values[m])
                elif m not in comp:
                    comp.add(m)
                    stack.append(m)
        for n in comp:
            out[n] = got
    return out


def sure_value(net, group, values, assigned):
    """The value a net the cell drives takes for sure when the data gates hold `assigned`: its own
    group enumerated over its other data gates; None when that is not one value."""
    nets, sws = group
    rest = sorted({sw.gate for sw in sws if conducts(sw, values, assigned) is None})
    if len(rest) > MAX_FREE:
        return None
    seen = set()
    for bits in product((0, 1), repeat=len(rest)):
        got = _reached(net, group, values, dict(assigned, **dict(zip(rest, bits))))
        if len(got) != 1:
            return None
        seen |= got
    return next(iter(seen)) if len(seen) == 1 else None


def consistent(assigned, index, values, own=()):
    """False when an assignment contradicts itself one level deep: a data gate the cell drives (an
    inverted select, a buffered signal; not a net of the group `own`) that its own group, under the
    other assigned values, surely sets to the other value."""
    return all(g in own or g not in index or sure_value(g, index[g], values, assigned) in (None, v)
               for g, v in assigned.items())


def outcomes(nets, sws, values, index):
    """For every consistent assignment of the group's unknown gates: {net: values reached}.
    index: the phase's group_index."""
    free = sorted({sw.gate for sw in sws if conducts(sw, values) is None})
    if len(free) > MAX_FREE:
        raise TooManyGates(f"{len(free)} data gates in one channel group (at most {MAX_FREE}): "
                           f"{', '.join(sorted(nets)[:4])} ...")
    for bits in product((0, 1), repeat=len(free)):
        assigned = dict(zip(free, bits))
        if consistent(assigned, index, values, nets):
            on = [sw for sw in sws if conducts(sw, values, assigned)]
            yield _reach(nets, on, values)


def settle(switches, fixed: dict) -> dict:
    """Every forced net of one phase (fixed: supplies and clock) to a fixed point."""
    values = dict(fixed)
    while True:
        found = {}
        index = group_index(switches, values)
        for nets, sws in {id(g): g for g in index.values()}.values():
            reached = {n: set() for n in nets}
            forced = set(nets)
            for out in outcomes(nets, sws, values, index):
                for n in list(forced):
                    if len(out[n]) != 1:
                        forced.discard(n)
                    reached[n] |= out[n]
            found.update({n: next(iter(reached[n])) for n in forced if len(reached[n]) == 1})
        if not found:
            return values
        values.update(found)


def floating(switches, values: dict) -> set:
    """Nets without a value that some assignment of the data gates leaves reaching nothing (a net
    whose every switch is off reaches nothing in every assignment)."""
    channel = {n for sw in switches for n in (sw.a, sw.b)}
    out = channel - set(values)
    index = group_index(switches, values)
    for nets, sws in {id(g): g for g in index.values()}.values():
        out -= nets
        for got in outcomes(nets, sws, values, index):
            out |= {n for n in nets if not got[n]}
    return out


def group_index(switches, values) -> dict:
    """{net: its channel group (nets, switches)} of one phase."""
    return {n: g for g in groups(switches, values) for n in g[0]}


def _reached(net, group, values, assigned):
    nets, sws = group
    if net in values:
        return {values[net]}
    if net not in nets:
        return set()
    on = [sw for sw in sws if conducts(sw, values, assigned)]
    return _reach(nets, on, values)[net]


def start_levels(net, now: dict, before: dict, i_now: dict, i_before: dict) -> set:
    """The levels net can hold when the clock edge into phase `now` leaves it floating: for every
    assignment of the data gates of its channel groups in both phases (one value per net, the same
    on both sides of the edge; a net a phase forces takes that value in that phase), when net
    reaches nothing in `now`, the value it reaches in `before` (None: no single value).
    i_now, i_before: the phases' group_index."""
    g_now, g_before = i_now.get(net, (set(), set())), i_before.get(net, (set(), set()))
    free = sorted({sw.gate for vals, (_, sws) in ((now, g_now), (before, g_before))
                   for sw in sws if conducts(sw, vals) is None})
    if len(free) > MAX_FREE:
        raise TooManyGates(f"{len(free)} data gates around {net} (at most {MAX_FREE})")
    levels = set()
    for bits in product((0, 1), repeat=len(free)):
        assigned = dict(zip(free, bits))
        if consistent(assigned, i_now, now, g_now[0]) and not _reached(net, g_now, now, assigned) \
                and consistent(assigned, i_before, before, g_before[0]):
            got = _reached(net, g_before, before, assigned)
            levels.add(next(iter(got)) if len(got) == 1 else None)
    return levels


@dataclass
class Analysis:
    phases: dict                # phase name -> {net: forced value}
    dynamic: dict               # net -> [phases in which it is not held]
    follows: set                # nets forced to opposite values in the two phases (clock included)
    levels: dict                # net -> {phase: levels it can float at from that phase's edge}
    edge: dict                  # phase -> the value the clock takes at its start (the push)

    clocks: frozenset = frozenset()

    def exposed(self, net, aggressor):
        """True when some edge leaves net floating at a level the aggressor's edge pushes away
        from: a clock net pushes toward its new value (a node precharged to that value by the
        other phase, or holding it by its data, is not disturbed); any other aggressor (a
        buffered clock switches later, after the data may have moved) exposes every level."""
        if aggressor not in self.clocks:
            return True
        return any(lv - {self.edge[p]} for p, lv in self.levels.get(net, {}).items())


def inputs(switches, supplies: dict, labelled) -> set:
    """The labelled nets the cell cannot drive: no chain of channels, whatever their gates, joins
    them to a supply (a gate-only pin, or a pass-gate input such as a mux's data pin).  The others
    are the cell's outputs."""
    reach_supply = set(supplies)
    adj = {}
    for sw in switches:
        adj.setdefault(sw.a, set()).add(sw.b)
        adj.setdefault(sw.b, set()).add(sw.a)
    stack = [n for n in supplies if n in adj]
    while stack:
        n = stack.pop()
        for m in adj[n]:
            if m not in reach_supply:
                reach_supply.add(m)
                if m not in supplies:
                    stack.append(m)
    return set(labelled) - reach_supply


def analyse(switches, supplies: dict, clocks=(), labelled=(), clock_name="CK") -> Analysis:
    """The switch-level rule on a cell: phases, dynamic nodes, clock followers and the levels each
    dynamic node floats at.  supplies: {net: 0/1}; clocks: the clock nets, all low in one phase
    and high in the other (none: one phase, no clock), named clock_name in the phase names;
    labelled: the cell's labelled nets (ports)."""
    clocks = frozenset(clocks)
    channel = {n for sw in switches for n in (sw.a, sw.b)}
    gates = {sw.gate for sw in switches}
    driven = set(supplies) | clocks | inputs(switches, supplies, labelled)
    observed = (gates | (set(labelled) & channel)) - driven
    fixed = dict(supplies)
    phases, edge = {}, {}
    if not clocks:
        phases["no clock"] = settle(switches, fixed)
    else:
        for name, v in ((f"{clock_name} low", 0), (f"{clock_name} high", 1)):
            phases[name] = settle(switches, dict(fixed, **{c: v for c in clocks}))
            edge[name] = v
    dynamic = {}
    undriven = observed - channel                     # a gate no channel and no label drives
    for name, values in phases.items():
        for n in sorted((floating(switches, values) | undriven) & observed):
            dynamic.setdefault(n, []).append(name)
    follows, levels = set(), {}
    if clocks:
        lo, hi = phases.values()
        follows = {n for n in lo if n in hi and lo[n] != hi[n]}
        other = dict(zip(phases, reversed(list(phases))))
        index = {p: group_index(switches, v) for p, v in phases.items()}
        for n, names in dynamic.items():
            levels[n] = {p: ({None} if n in undriven else
                             start_levels(n, phases[p], phases[other[p]], index[p], index[other[p]]))
                         for p in names}
    else:
        levels = {n: {p: {None} for p in names} for n, names in dynamic.items()}
    return Analysis(phases, dynamic, follows, levels, edge, clocks)
