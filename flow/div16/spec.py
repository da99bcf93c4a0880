"""The blocks' timing spec (spec.csv; div16, and all_cells with the same clock ports and pins)
and what the flow made of it (python spec.py COMMAND ...).

  sdc [FLOW_DIR]          write constraint.sdc and derate_<corner>.sdc from spec.csv
  check [FLOW_DIR]        the SDC files and config.mk against spec.csv (files as `sdc` writes them)
  corners                 one line per corner: CORNER LIBERTY RC RULES_PATH (for run.sh)
  used STA_DIR [NETLIST]  what the STA step used (per corner: its write_sdc, the Liberty files
                          it read, the rules its SPEF was extracted with) against spec.csv;
                          NETLIST is the block's (default div16.v): its dividers' CK pins

FLOW_DIR defaults to this folder; spec.csv is read from FLOW_DIR (or CIDEQ_SPEC).
Each prints one line per problem and a summary line; exits 1 on a problem, 2 on bad input.

spec.csv columns: kind,name,object,value,unit,reason.  Kinds: clock (period), input_transition,
generated_clock (divide_by of the input clock at a pin), frequency, uncertainty (setup/hold),
derate (per corner: late/early x cell_delay/net_delay), max_transition, max_capacitance, load,
input_delay / output_delay (name = the port and value "none" or one value for -max and -min;
or name "max" / "min" and a value in ns each), delay_clock (name = the port, value = the
clock its input/output delays are relative to; default the input clock), corner (liberty, rc, voltage, temperature),
rc (rules file in RCX_DIR).
"""
import csv
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
RCX_SUBDIR = "ihp-sg13g2/libs.tech/librelane/openrcx"   # under $PDK_ROOT
KINDS = ("clock", "input_transition", "generated_clock", "frequency", "uncertainty", "derate",
         "max_transition", "max_capacitance", "load", "input_delay", "output_delay", "delay_clock",
         "corner", "rc")
DELAY_SIDES = ("max", "min")
DERATE_ITEMS = ("late cell_delay", "late net_delay", "early cell_delay", "early net_delay")
CORNER_ITEMS = ("liberty", "rc", "voltage", "temperature")
TOL = 1e-6            # write_sdc prints 4 digits: values are compared after rounding to them


class SpecError(Exception):
    """Bad input: one line, exit 2."""


# ---------------------------------------------------------------- the spec

def load(path=None):
    """spec.csv -> dict of values keyed (kind, name, object); reasons are required."""
    path = Path(path or spec_path())
    if not path.exists():
        raise SpecError(f"spec: no {path}")
    spec = {}
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or set(rows[0]) != {"kind", "name", "object", "value", "unit", "reason"}:
        raise SpecError(f"spec: {path}: header must be kind,name,object,value,unit,reason")
    for i, r in enumerate(rows, start=2):
        kind, name, obj, value = (r[k].strip() for k in ("kind", "name", "object", "value"))
        if kind not in KINDS:
            raise SpecError(f"spec: {path} line {i}: unknown kind {kind!r}")
        if not r["reason"].strip():
            raise SpecError(f"spec: {path} line {i}: {kind} {name} has no reason")
        key = (kind, name, obj)
        if key in spec:
            raise SpecError(f"spec: {path} line {i}: {kind} {name} {obj} given twice")
        text_value = (kind in ("input_delay", "output_delay") and value == "none") or \
                     (kind == "corner" and obj in ("liberty", "rc")) or kind in ("rc", "delay_clock")
        if not text_value:
            try:
                value = float(value)
            except ValueError:
                raise SpecError(f"spec: {path} line {i}: {kind} {name} {obj}: value {value!r} is not a number")
            if not math.isfinite(value):
                raise SpecError(f"spec: {path} line {i}: {kind} {name} {obj}: value {value!r} is not finite")
        spec[key] = value
    s = Spec(spec, path)
    s.validate()
    return s


class Spec:
    def __init__(self, values, path):
        self.values, self.path = values, path

    def get(self, kind, name=None, obj=None):
        return {k: v for k, v in self.values.items()
                if k[0] == kind and (name is None or k[1] == name) and (obj is None or k[2] == obj)}

    def one(self, kind, name, obj):
        v = self.values.get((kind, name, obj))
        if v is None:
            raise SpecError(f"spec: {self.path}: no {kind} {name} {obj}")
        return v

    @property
    def input_clock(self):
        clocks = self.get("clock")
        if len(clocks) != 1:
            raise SpecError(f"spec: {self.path}: exactly one clock row (the input clock) expected, found {len(clocks)}")
        (_, name, obj), period = next(iter(clocks.items()))
        return name, obj.split()[-1], period

    @property
    def corners(self):
        names = []
        for (_, c, _o) in self.get("corner"):
            if c not in names:
                names.append(c)
        return names

    def corner(self, c):
        return {item: self.one("corner", c, item) for item in CORNER_ITEMS}

    def rules(self, rc):
        return self.one("rc", rc, "rules")

    def validate(self):
        clk, port, period = self.input_clock
        if period <= 0:
            raise SpecError(f"spec: {self.path}: clock period must be > 0")
        for (_, name, obj), div in self.get("generated_clock").items():
            if not obj.startswith("pin ") or div < 1 or div != int(div):
                raise SpecError(f"spec: {self.path}: generated_clock {name}: object 'pin X' and an integer divide_by")
        if not self.corners:
            raise SpecError(f"spec: {self.path}: no corner rows")
        for c in self.corners:
            self.corner(c)
            self.rules(self.one("corner", c, "rc"))
            for item in DERATE_ITEMS:
                self.one("derate", c, item)
        for kind in ("max_transition", "max_capacitance"):
            self.one(kind, "design", "current_design")
        self.one("uncertainty", "setup", "all_clocks")
        self.one("uncertainty", "hold", "all_clocks")
        clocks = self.expected_periods()
        for (_, port, obj), clk in self.get("delay_clock").items():
            if obj != f"port {port}" or clk not in clocks:
                raise SpecError(f"spec: {self.path}: delay_clock {port}: object 'port {port}' and one of the "
                                f"clocks {sorted(clocks)}, not {clk!r}")
        for kind in ("input_delay", "output_delay"):
            for port, d in self.delays(kind).items():
                if d == "none":
                    continue
                if set(d) != set(DELAY_SIDES) or d["min"] > d["max"]:
                    raise SpecError(f"spec: {self.path}: {kind} {port}: rows max and min (min <= max) expected")

    def delays(self, kind):
        """{port: "none" or {"max": ns, "min": ns}} of the input_delay or output_delay rows."""
        out = {}
        for (_, name, obj), v in self.get(kind).items():
            port = obj.split()[-1]
            if name in DELAY_SIDES:
                if out.get(port) == "none":
                    raise SpecError(f"spec: {self.path}: {kind} {port}: 'none' and a value")
                out.setdefault(port, {})[name] = v
            elif name == port and port not in out:
                out[port] = "none" if v == "none" else {side: v for side in DELAY_SIDES}
            else:
                raise SpecError(f"spec: {self.path}: {kind} {name} {obj}: name must be the port (\"none\" or "
                                f"one value for max and min) or max / min (a value each)")
        return out

    def delay_clock(self, port):
        """The clock of a port's input/output delay: its delay_clock row, else the input clock."""
        return self.values.get(("delay_clock", port, f"port {port}"), self.input_clock[0])

    def expected_periods(self):
        """clock name -> period (ns): the input clock and each generated clock."""
        clk, _port, period = self.input_clock
        out = {clk: period}
        for (_, name, _obj), div in self.get("generated_clock").items():
            out[name] = period * div
        return out


def fmt(v):
    return f"{v:.6g}"


# ---------------------------------------------------------------- writing the SDC

def sdc_text(spec):
    clk, port, period = spec.input_clock
    L = ["# div16 (and all_cells) timing constraints.  WRITTEN BY flow/div16/spec.py FROM flow/div16/spec.csv:",
         "# do not edit; change spec.csv, run `python flow/div16/spec.py sdc` (`check` compares).",
         "# Per-corner derates are in derate_<corner>.sdc (sta.tcl reads the one of each corner).",
         f"# {1 / period:g} GHz input; each stage divides by two.",
         "# The generated clocks name the input port as source: with -source on a",
         "# stage's CK pin, OpenSTA 3.1's check_setup (floorplan step) hangs.",
         f"set clk_period {fmt(period)}",
         f"create_clock -name {clk} -period $clk_period [get_ports {port}]",
         f"set_input_transition {fmt(spec.one('input_transition', clk, 'port ' + port))} [get_ports {port}]"]
    for (_, name, obj), v in spec.get("input_transition").items():
        if obj != f"port {port}":
            L.append(f"set_input_transition {fmt(v)} [get_ports {obj.split()[-1]}]")
    for (_, name, obj), mhz in spec.get("frequency").items():
        L.append(f"# {name}: the {fmt(mhz)} MHz {obj}")
    for (_, name, obj), div in sorted(spec.get("generated_clock").items(), key=lambda kv: kv[1]):
        L.append(f"create_generated_clock -name {name} -source [get_ports {port}] -divide_by {int(div)} "
                 f"[get_pins {obj.split()[-1]}]")
    L.append("# clock uncertainty (jitter), on every clock")
    L.append(f"set_clock_uncertainty -setup {fmt(spec.one('uncertainty', 'setup', 'all_clocks'))} [all_clocks]")
    L.append(f"set_clock_uncertainty -hold {fmt(spec.one('uncertainty', 'hold', 'all_clocks'))} [all_clocks]")
    L.append("# design rules")
    L.append(f"set_max_transition {fmt(spec.one('max_transition', 'design', 'current_design'))} [current_design]")
    L.append(f"set_max_capacitance {fmt(spec.one('max_capacitance', 'design', 'current_design'))} [current_design]")
    L.append("# the loads the outputs drive")
    for (_, name, obj), cap in spec.get("load").items():
        L.append(f"set_load {fmt(cap)} [get_ports {obj.split()[-1]}]")
    none = [f"{kind} {p}" for kind in ("input_delay", "output_delay")
            for p, d in spec.delays(kind).items() if d == "none"]
    if none:
        L.append("# No " + ", ".join(none) + ": the ports carry clocks or constants, not data (spec.csv says "
                 "why; a block without one of these ports has nothing there to constrain).")
    for kind in ("input_delay", "output_delay"):
        for p, d in spec.delays(kind).items():
            if d == "none":
                continue
            dclk = spec.delay_clock(p)
            L.append(f"# {p}: {kind.replace('_', ' ')} relative to {dclk} (spec.csv says why)")
            for side in DELAY_SIDES:
                L.append(f"set_{kind} -{side} {fmt(d[side])} -clock {dclk} [get_ports {p}]")
    L += ["# No clock tree is built (every clock net has one sink; CTS skips them), so the",
          "# clocks are propagated from the start: real slews and the stage delays count.",
          "# (With ideal clocks no pin has a slew check and ORFS's report_metrics fails with",
          "# \"domain error\" on the Inf/limit ratio.)",
          "set_propagated_clock [all_clocks]"]
    return "\n".join(L) + "\n"


def derate_text(spec, corner):
    L = [f"# div16 (and all_cells) derates at corner {corner}.  WRITTEN BY flow/div16/spec.py FROM flow/div16/spec.csv:",
         "# do not edit.  sta.tcl reads it after the SDC of the flow, for this corner only."]
    for item in DERATE_ITEMS:
        side, what = item.split()
        L.append(f"set_timing_derate -{side} -{what} {fmt(spec.one('derate', corner, item))}")
    return "\n".join(L) + "\n"


def written_files(spec, flow_dir):
    flow_dir = Path(flow_dir)
    files = {flow_dir / "constraint.sdc": sdc_text(spec)}
    for c in spec.corners:
        files[flow_dir / f"derate_{c}.sdc"] = derate_text(spec, c)
    return files


def spec_path(flow_dir=HERE):
    return Path(os.environ.get("CIDEQ_SPEC") or Path(flow_dir) / "spec.csv")


def cmd_sdc(flow_dir=HERE):
    spec = load(spec_path(flow_dir))
    for path, text in written_files(spec, flow_dir).items():
        path.write_text(text)
        print(f"spec: wrote {path}")
    return 0


# ---------------------------------------------------------------- config.mk

def config_vars(config_mk):
    """`export NAME = value` / `override export NAME = value` lines of config.mk (comments dropped)."""
    out = {}
    for line in Path(config_mk).read_text().splitlines():
        m = re.match(r"\s*(?:override\s+)?(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*[:?]?=\s*(.*?)\s*(?:#.*)?$", line)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def expand(value, variables, env=None):
    """$(NAME) from the file's own variables (recursively), then from env; others kept."""
    env = env or {}
    for _ in range(10):
        new = re.sub(r"\$\((\w+)\)", lambda m: variables.get(m.group(1), env.get(m.group(1), m.group(0))), value)
        if new == value:
            break
        value = new
    return value


def check_config(spec, config_mk):
    """config.mk: per corner the ORFS lib variable and the RCX rules, both as the spec says."""
    v = config_vars(config_mk)
    problems = []
    corners = v.get("CIDEQ_STA_CORNERS", "").split()
    if corners != spec.corners:
        problems.append(f"config.mk: CIDEQ_STA_CORNERS = {' '.join(corners)!r}, spec corners {' '.join(spec.corners)!r}")
    marker = {"PDK_ROOT": "$PDK_ROOT", "CIDEQ_PLATFORM": "$PLATFORM"}
    for c in spec.corners:
        want = spec.corner(c)
        libs = expand(v.get(f"CIDEQ_LIBS_{c}", ""), v, marker).split()
        names = [Path(x).name for x in libs]
        if names != [want["liberty"]]:
            problems.append(f"config.mk: corner {c} Liberty {names}, spec {want['liberty']}")
        for x in libs:
            if not x.startswith("$PLATFORM/cideq/"):
                problems.append(f"config.mk: corner {c} Liberty {x} is not in the platform copy ($(CIDEQ_PLATFORM)/cideq/)")
        rules = expand(v.get(f"CIDEQ_RCX_RULES_{c}", ""), v, marker)
        want_rules = f"$PDK_ROOT/{RCX_SUBDIR}/{spec.rules(want['rc'])}"
        if rules != want_rules:
            problems.append(f"config.mk: corner {c} RCX rules {rules or '(none)'}, spec {want_rules} ({want['rc']} RC)")
    # the ORFS lib variables must hold exactly the spec's files, by corner kind
    orfs = {"TYP": None, "SLOW": None, "FAST": None}
    for c in spec.corners:
        for kind in orfs:
            if f"ADDITIONAL_{kind}_LIBS" in v.get(f"CIDEQ_LIBS_{c}", ""):
                orfs[kind] = c
    for kind, c in orfs.items():
        val = [Path(x).name for x in expand(v.get(f"ADDITIONAL_{kind}_LIBS", ""), v, marker).split()]
        if c is None:
            problems.append(f"config.mk: no corner takes ADDITIONAL_{kind}_LIBS")
        elif val != [spec.corner(c)["liberty"]]:
            problems.append(f"config.mk: ADDITIONAL_{kind}_LIBS {val}, spec corner {c}: {spec.corner(c)['liberty']}")
    tt = [c for c in spec.corners if spec.corner(c)["rc"] == "nom"]
    rcx = expand(v.get("RCX_RULES", ""), v, marker)
    if tt and rcx != expand(v.get(f"CIDEQ_RCX_RULES_{tt[0]}", ""), v, marker):
        problems.append(f"config.mk: RCX_RULES (ORFS final report) {rcx or '(platform default)'}, "
                        f"spec: the nominal rules of corner {tt[0]}")
    return problems


def cmd_check(flow_dir=HERE):
    flow_dir = Path(flow_dir)
    spec = load(spec_path(flow_dir))
    problems = []
    for path, text in written_files(spec, flow_dir).items():
        if not path.exists():
            problems.append(f"spec: no {path.name} (python flow/div16/spec.py sdc)")
        elif path.read_text() != text:
            problems.append(f"spec: {path.name} differs from the one written from spec.csv (python flow/div16/spec.py sdc)")
    problems += check_config(spec, flow_dir / "config.mk")
    for p in problems:
        print(p)
    print(f"spec: SDC, derates and config.mk against {spec.path.name}: {len(problems)} problem(s)")
    return 1 if problems else 0


def cmd_corners():
    spec = load()
    root = os.environ.get("PDK_ROOT", "$PDK_ROOT")
    for c in spec.corners:
        w = spec.corner(c)
        print(c, w["liberty"], w["rc"], f"{root}/{RCX_SUBDIR}/{spec.rules(w['rc'])}")
    return 0


# ---------------------------------------------------------------- what the STA step used

def sdc_commands(text):
    """OpenSTA write_sdc text -> list of (command, flags dict, positional list)."""
    out = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        toks = re.findall(r"\[[^\]]*\]|\{[^}]*\}|\S+", line)
        cmd, flags, pos = toks[0], {}, []
        i = 1
        while i < len(toks):
            t = toks[i]
            if re.match(r"-[a-z_]+$", t):
                if t in VALUE_FLAGS:
                    flags[t] = toks[i + 1] if i + 1 < len(toks) else None
                    i += 2
                    continue
                flags[t] = True
            else:
                pos.append(t)
            i += 1
        out.append((cmd, flags, pos))
    return out


VALUE_FLAGS = {"-name", "-period", "-source", "-divide_by", "-multiply_by", "-waveform", "-clock",
               "-pin_load", "-wire_load", "-setup", "-hold", "-from", "-to"}


def objects(tok):
    """[get_ports {a b}] / [get_pins {u/Q}] / [current_design] / clk -> (type, [names])."""
    m = re.match(r"\[(\w+)\s*(.*)\]$", tok or "")
    if not m:
        return ("clock", [tok])
    names = m.group(2).strip().strip("{}").split()
    return (m.group(1), names)


def used_values(sdc_text_):
    """The values of a write_sdc file keyed as the spec keys them (plus extra keys for surprises)."""
    vals, extra = {}, []
    clock_unc = {"setup": {}, "hold": {}}
    clocks = {}
    for cmd, fl, pos in sdc_commands(sdc_text_):
        if cmd == "create_clock":
            typ, names = objects(pos[-1] if pos else None)
            clocks[fl["-name"]] = ("clock", names, float(fl["-period"]))
        elif cmd == "create_generated_clock":
            typ, names = objects(pos[-1])
            src = objects(fl.get("-source"))[1]
            clocks[fl["-name"]] = ("generated", names, int(fl.get("-divide_by", 0) or 0), src,
                                   "-multiply_by" in fl or "-edges" in fl or "-invert" in fl)
        elif cmd == "set_clock_uncertainty":
            for side in ("setup", "hold"):
                if f"-{side}" in fl:
                    clock_unc[side][pos[-1] if pos else "?"] = float(fl[f"-{side}"])
        elif cmd == "set_input_transition":
            for p in objects(pos[-1])[1]:
                vals[("input_transition", p)] = float(pos[0])
        elif cmd == "set_timing_derate":
            sides = [s for s in ("early", "late") if f"-{s}" in fl] or ["early", "late"]
            whats = [w for w in ("cell_delay", "net_delay") if f"-{w}" in fl] or ["cell_delay", "net_delay"]
            if any(f in fl for f in ("-clock", "-data", "-cell_check", "-rise", "-fall")) or len(pos) > 1:
                extra.append("set_timing_derate with " + " ".join(fl) + " " + " ".join(pos))
            for s in sides:
                for w in whats:
                    vals[("derate", f"{s} {w}")] = float(pos[0])
        elif cmd in ("set_max_transition", "set_max_capacitance"):
            typ, names = objects(pos[-1])
            key = cmd[4:]
            if typ == "current_design" and not fl:
                vals[(key, "design")] = float(pos[0])
            else:
                extra.append(f"{cmd} {' '.join(fl)} {' '.join(pos)}")
        elif cmd == "set_load":
            for p in objects(pos[-1])[1]:
                v = float(fl.get("-pin_load") or (pos[0] if len(pos) > 1 else 0))
                vals[("load", p)] = vals.get(("load", p), 0.0) + v
                if "-wire_load" in fl:
                    vals[("load", p)] += float(fl["-wire_load"])
        elif cmd in ("set_input_delay", "set_output_delay"):
            sides = [s for s in DELAY_SIDES if f"-{s}" in fl] or list(DELAY_SIDES)
            dclk = objects(fl.get("-clock"))[1]
            if any(f in fl for f in ("-clock_fall", "-rise", "-fall", "-reference_pin")) or len(pos) != 2:
                extra.append(f"{cmd} with {' '.join(fl)} {' '.join(pos)}")
            for p in objects(pos[-1])[1]:
                for side in sides:
                    vals[(cmd[4:], p, side)] = float(pos[0])
                    vals[(cmd[4:] + "_clock", p, side)] = dclk
        elif cmd == "set_min_pulse_width" and len(pos) == 2 and not ("-high" in fl and "-low" in fl):
            # the dividers' Liberty pulse widths, put on their CK pins by sta.tcl
            # (write_sdc drops -high/-low when both are equal)
            sides = [s for s in ("high", "low") if f"-{s}" in fl] or ["high", "low"]
            for p in objects(pos[-1])[1]:
                for side in sides:
                    vals[("min_pulse_width", p, side)] = float(pos[0])
        elif cmd in ("current_design", "set_propagated_clock"):
            pass
        else:
            extra.append(f"{cmd} {' '.join(pos)}")
    return vals, clocks, clock_unc, extra


CHECK_ARC = re.compile(r"(setup|hold|recovery|removal)_(rising|falling)")


def pulse_width_pins(libs, netlist=HERE / "div16.v"):
    """(instance, clock pin) of every instance whose cell has a min_pulse_width on a clock pin
    and no setup, hold, recovery or removal arc: OpenSTA 3.1 applies such a cell's pulse
    widths only through the set_min_pulse_width sta.tcl writes (cideq_apply_mpw); a cell with
    such an arc (cideq_msr_div2) has its own table applied, and must not get one."""
    sys.path.insert(0, str(HERE.parents[1]))
    from cideq.liberty import write
    cells = {}
    for lib in libs:
        for cell in write.read(lib).find("cell"):
            if any(CHECK_ARC.fullmatch(t.get("timing_type") or "") for p in cell.find("pin") for t in p.find("timing")):
                continue
            for pin in cell.find("pin"):
                if (pin.get("clock") or "").strip('"') != "true":
                    continue
                if any((t.get("timing_type") or "") == "min_pulse_width" for t in pin.find("timing")):
                    cells[cell.name] = pin.name
    inst = re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", Path(netlist).read_text(), re.M)
    return sorted((name, cells[ref]) for ref, name in inst if ref in cells)


def spef_total_cap(spef):
    """Sum of *D_NET totals (pF) of a SPEF."""
    total = 0.0
    unit = 1.0
    for line in Path(spef).read_text().splitlines():
        if line.startswith("*C_UNIT"):
            n, u = line.split()[1:3]
            unit = float(n) * {"PF": 1.0, "FF": 1e-3}[u.upper()]
        if line.startswith("*D_NET"):
            total += float(line.split()[2]) * unit
    return total


def liberty_header(path):
    """library name, nom_voltage, nom_temperature of a Liberty file (first 200 lines)."""
    with open(path) as f:
        head = "".join(line for _, line in zip(range(200), f))
    name = re.search(r"^\s*library\s*\(\s*\"?([\w.]+)\"?\s*\)", head, re.M)
    volt = re.search(r"^\s*nom_voltage\s*:\s*([-\d.eE+]+)", head, re.M)
    temp = re.search(r"^\s*nom_temperature\s*:\s*([-\d.eE+]+)", head, re.M)
    return (name.group(1) if name else None, float(volt.group(1)) if volt else None,
            float(temp.group(1)) if temp else None)


def rounded(v):
    return round(v, 4)      # write_sdc -digits 4


def netlist_ports(netlist):
    """[(port, direction)] of a structural Verilog netlist's input/output/inout declarations."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(netlist).read_text(), flags=re.S)
    out = []
    for direction, names in re.findall(r"^\s*(input|output|inout)\b(?:\s*\[[^\]]*\])?\s*([^;]+);", text, re.M):
        out += [(n.strip(), direction) for n in names.split(",") if n.strip()]
    return out


def check_used(spec, sta_dir, netlist=None):
    """Every value the STA step used, against the spec, for the block of `netlist` (div16.v
    unless given); and every port of the block has its input_delay / output_delay row (a
    value, or none and why).  Returns (problems, info lines)."""
    sta_dir = Path(sta_dir)
    netlist = Path(netlist or HERE / "div16.v")
    problems, info = [], []
    for p, direction in netlist_ports(netlist):
        kind = {"input": "input_delay", "output": "output_delay"}.get(direction)
        if kind is None:
            problems.append(f"used: {netlist.name}: port {p} is {direction}: the spec times inputs and outputs only")
        elif p not in spec.delays(kind):
            problems.append(f"used: {netlist.name}: {direction} {p} has no {kind} row in {Path(spec.path).name} "
                            f"(a value, or none and why): the spec says nothing of how it is timed")
    clk, port, period = spec.input_clock
    used_corners = {}
    for inputs in sorted(sta_dir.glob("*/inputs.csv")):
        with open(inputs, newline="") as f:
            for r in csv.DictReader(f):
                if r["corner"] != inputs.parent.name:
                    problems.append(f"used: {inputs} is for corner {r['corner']}")
                used_corners[inputs.parent.name] = r
    if sorted(used_corners) != sorted(spec.corners):
        problems.append(f"used: STA ran at corners {sorted(used_corners)}, spec {sorted(spec.corners)}")
    caps = {}
    rc_dir = os.environ.get("PDK_ROOT")
    for c in spec.corners:
        want = spec.corner(c)
        u = used_corners.get(c)
        if u is None:
            continue
        # ---- Liberty
        libs = u["liberty"].split()
        if [Path(x).name for x in libs] != [want["liberty"]]:
            problems.append(f"used: corner {c} Liberty {[Path(x).name for x in libs]}, spec {want['liberty']}")
        for lib in libs:
            if not Path(lib).exists():
                problems.append(f"used: corner {c} Liberty {lib} no longer exists")
                continue
            name, volt, temp = liberty_header(lib)
            if name != Path(want["liberty"]).stem:
                problems.append(f"used: corner {c} {Path(lib).name} holds library {name}, spec {Path(want['liberty']).stem}")
            if volt is None or abs(volt - want["voltage"]) > 1e-6:
                problems.append(f"used: corner {c} {Path(lib).name} nom_voltage {volt} V, spec {fmt(want['voltage'])} V")
            if temp is None or abs(temp - want["temperature"]) > 1e-6:
                problems.append(f"used: corner {c} {Path(lib).name} nom_temperature {temp} C, spec {fmt(want['temperature'])} C")
        # ---- SPEF and the rules it was extracted with (OpenRCX's own log line)
        spef = Path(u["spef"])
        log = sta_dir / f"rcx_{c}.log"
        read = re.findall(r"RCX-0435\] Reading extraction model file (\S+)", log.read_text()) if log.exists() else []
        wrote = re.findall(r"^rcx: corner (\S+) wrote (\S+)", log.read_text(), re.M) if log.exists() else []
        want_rules = spec.rules(want["rc"])
        if len(read) != 1:
            problems.append(f"used: corner {c}: {log.name} names {len(read)} rules file(s), expected one")
        else:
            if Path(read[0]).name != want_rules or (rc_dir and Path(read[0]) != Path(rc_dir) / RCX_SUBDIR / want_rules):
                problems.append(f"used: corner {c} SPEF extracted with {read[0]}, spec {want['rc']} RC = {want_rules}")
        if wrote != [(c, str(spef))]:
            problems.append(f"used: corner {c}: STA read {spef}, {log.name} wrote {wrote}")
        if spef.exists():
            caps[c] = spef_total_cap(spef)
        else:
            problems.append(f"used: corner {c}: no {spef}")
        ann = sta_dir / c / "parasitics.rpt"
        text = ann.read_text() if ann.exists() else ""
        if "Found 0 unannotated drivers." not in text or "Found 0 partially unannotated drivers." not in text:
            problems.append(f"used: corner {c}: the SPEF does not annotate every driver ({ann})")
        # ---- the SDC and derates as STA held them
        sdc = sta_dir / c / "used.sdc"
        if not sdc.exists():
            problems.append(f"used: corner {c}: no {sdc}")
            continue
        vals, clocks, unc, extra = used_values(sdc.read_text())
        for e in extra:
            problems.append(f"used: corner {c}: constraint not in the spec: {e}")
        # every divider's CK pin carries its Liberty pulse widths (high and low, > 0)
        want_mpw = {f"{inst}/{pin}" for inst, pin in pulse_width_pins(libs, netlist)}
        got_mpw = {}
        for key, v in vals.items():
            if key[0] == "min_pulse_width":
                got_mpw.setdefault(key[1], {})[key[2]] = v
        for pin in sorted(want_mpw | set(got_mpw)):
            w = got_mpw.get(pin, {})
            if pin not in want_mpw:
                problems.append(f"used: corner {c}: set_min_pulse_width on {pin}, not a divider clock pin")
            elif not (w.get("high", 0) > 0 and w.get("low", 0) > 0):
                problems.append(f"used: corner {c}: no min_pulse_width high and low on {pin} ({w or 'none'})")
        P = lambda what, got, exp, unit="": problems.append(
            f"used: corner {c} {what} {got if got is not None else '(none)'}{unit}, spec {fmt(exp) if isinstance(exp, float) else exp}{unit}")
        same = lambda got, exp: got is not None and abs(got - rounded(exp)) <= TOL
        # clocks
        want_clocks = {clk: ("clock", period)}
        for (_, name, obj), div in spec.get("generated_clock").items():
            want_clocks[name] = ("generated", obj.split()[-1], int(div))
        if set(clocks) != set(want_clocks):
            P("clocks", sorted(clocks), sorted(want_clocks))
        for name, w in want_clocks.items():
            g = clocks.get(name)
            if g is None:
                continue
            if w[0] == "clock":
                if g[0] != "clock" or g[1] != [port] or not same(g[2], period):
                    P(f"clock {name}", f"{g[0]} on {g[1]} period {g[2]}", f"clock on [{port}] period {fmt(period)}")
            else:
                if g[0] != "generated" or g[1] != [w[1]] or g[2] != w[2] or g[3] != [port] or g[4]:
                    P(f"generated clock {name}", f"{g[0]} on {g[1]} divide_by {g[2]} source {g[3] if len(g) > 3 else ''}",
                      f"on [{w[1]}] divide_by {w[2]} source [{port}]")
        # uncertainty on every clock
        for side in ("setup", "hold"):
            exp = spec.one("uncertainty", side, "all_clocks")
            for name in want_clocks:
                if not same(unc[side].get(name), exp):
                    P(f"{side} uncertainty of {name}", unc[side].get(name), exp, " ns")
        # input transition, limits, loads, delays
        for (_, name, obj), v in spec.get("input_transition").items():
            if not same(vals.get(("input_transition", obj.split()[-1])), v):
                P(f"input transition {obj}", vals.get(("input_transition", obj.split()[-1])), v, " ns")
        for kind, unit in (("max_transition", " ns"), ("max_capacitance", " pF")):
            exp = spec.one(kind, "design", "current_design")
            if not same(vals.get((kind, "design")), exp):
                P(kind, vals.get((kind, "design")), exp, unit)
        loads = {k[1]: v for k, v in vals.items() if k[0] == "load"}
        want_loads = {obj.split()[-1]: v for (_, _n, obj), v in spec.get("load").items()}
        for p in sorted(set(loads) | set(want_loads)):
            if p not in want_loads:
                P(f"load on {p}", loads[p], "none", " pF")
            elif not same(loads.get(p), want_loads[p]):
                P(f"load on {p}", loads.get(p), want_loads[p], " pF")
        for kind in ("input_delay", "output_delay"):
            got, gclk = {}, {}
            for k, v in vals.items():
                if k[0] == kind:
                    got.setdefault(k[1], {})[k[2]] = v
                elif k[0] == kind + "_clock":
                    gclk.setdefault(k[1], {})[k[2]] = v
            want_d = spec.delays(kind)
            for p in sorted(set(got) | set(want_d)):
                w = want_d.get(p, "none")
                if w == "none":
                    if p in got:
                        P(f"{kind} on {p}", got[p], "none", "")
                    continue
                for side in DELAY_SIDES:
                    if not same(got.get(p, {}).get(side), w[side]):
                        P(f"{kind} -{side} on {p}", got.get(p, {}).get(side), w[side], " ns")
                    if gclk.get(p, {}).get(side) != [spec.delay_clock(p)]:
                        P(f"{kind} -{side} clock of {p}", gclk.get(p, {}).get(side), spec.delay_clock(p))
        for item in DERATE_ITEMS:
            exp = spec.one("derate", c, item)
            if not same(vals.get(("derate", item)), exp):
                P(f"derate {item}", vals.get(("derate", item)), exp)
        # clock periods as STA computed them (report_clock_properties)
        rpt = sta_dir / c / "clocks.rpt"
        got_p = {}
        if rpt.exists():
            for m in re.finditer(r"^(\S+)\s+([\d.]+)\s+[\d.]+\s+[\d.]+", rpt.read_text(), re.M):
                got_p[m.group(1)] = float(m.group(2))
        for name, p in spec.expected_periods().items():      # the report prints 2 decimals
            if got_p.get(name) is None or abs(got_p[name] - p) > 0.005:
                P(f"STA period of {name}", got_p.get(name), p, " ns")
    # the frequency rows agree with the periods
    periods = spec.expected_periods()
    for (_, name, obj), mhz in spec.get("frequency").items():
        if name not in periods or abs(1000.0 / periods[name] - mhz) > 1e-6 * mhz:
            problems.append(f"spec: {name} {obj} {fmt(mhz)} MHz, but its period is {periods.get(name)} ns")
    # RC corners: the SPEFs must differ in the order of their rules (min < nom < max)
    order = {"min": 0, "nom": 1, "max": 2}
    by_rc = sorted((order.get(spec.corner(c)["rc"], -1), caps[c], c) for c in caps)
    for (o1, c1, n1), (o2, c2, n2) in zip(by_rc, by_rc[1:]):
        if not c1 < c2:
            problems.append(f"used: total net capacitance {n1} {c1 * 1e3:.3f} fF is not below {n2} {c2 * 1e3:.3f} fF "
                            f"({spec.corner(n1)['rc']} vs {spec.corner(n2)['rc']} RC)")
    info.append("used: total net capacitance " + ", ".join(f"{c} ({spec.corner(c)['rc']} RC) {v * 1e3:.3f} fF"
                                                           for c, v in caps.items()))
    return problems, info


def cmd_used(sta_dir, netlist=None):
    spec = load()
    problems, info = check_used(spec, sta_dir, netlist)
    for line in info + problems:
        print(line)
    print(f"used: SDC, derates, limits, loads, corners and RC of the STA step against {spec.path.name}: "
          f"{len(problems)} problem(s)")
    return 1 if problems else 0


def main(argv):
    cmds = {"sdc": cmd_sdc, "check": cmd_check, "corners": cmd_corners, "used": cmd_used}
    if len(argv) < 2 or argv[1] not in cmds:
        print(__doc__, file=sys.stderr)
        return 2
    import inspect
    try:
        inspect.signature(cmds[argv[1]]).bind(*argv[2:])
    except TypeError:
        print(f"spec: {argv[1]}: wrong number of arguments (see python spec.py)", file=sys.stderr)
        return 2
    try:
        return cmds[argv[1]](*argv[2:])
    except SpecError as e:
        print(e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
