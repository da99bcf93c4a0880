"""Run a cell's Verilog model with iverilog/vvp and return Q once per input cycle.

Testbench: CK starts low, rising edge k at T/2 + k*T; Q is printed SAMPLE_BEFORE*T before
edge k+1 (the value after edge k), the same sampling as the SPICE bench; with both=True also
SAMPLE_BEFORE*T before falling edge k, so that a model that moves Q on the wrong clock edge
differs (sampled before rising edges alone, a divide-by-2 on either edge alternates).  Specify delays
are on (-gspecify); the default period (10 ns) is long compared to them.  Only the CK and Q
ports are connected, and the inputs given in `ties` (e.g. RESET_B held high), each to a
constant; supply ports, if any, are left open.
x/z samples are returned as -1: a model must leave x by itself (e.g. an `initial` block).
"""
import functools
import threading
import shutil
import subprocess
from pathlib import Path

from .extract import repo_root

PERIOD_NS = 10.0
SAMPLE_BEFORE = 0.02


_LOCK = threading.Lock()


class ModelError(RuntimeError):
    pass


_TB = """\
`timescale 1ns/1ps
module cideq_tb;
  reg CK = 1'b0;
  wire Q;
  {module} dut (.{ck}(CK), .{q}(Q){ties});
  integer k;
  initial begin
    #({half:.6f});
    for (k = 0; k < {cycles}; k = k + 1) begin
      CK = 1'b1;
      #({wait:.6f}) $display("F %0d %b", k, Q);
      #({rest:.6f}) CK = 1'b0;
      #({wait:.6f}) $display("Q %0d %b", k, Q);
      #({rest:.6f});
    end
    $finish;
  end
endmodule
"""


def q_sequence(vfile, module, cycles, ck="CK", q="Q", period_ns=PERIOD_NS, run_dir=None,
               ties=None, both=False):
    """Q after each rising edge k (sampled before edge k+1); both: (Q before falling edge k,
    Q before rising edge k+1) per cycle.  ties: {input port: 0 or 1} held constant."""
    vfile = Path(vfile).resolve()
    if not vfile.is_file():
        raise ModelError(f"no such Verilog model: {vfile}")
    tie = tuple(sorted((str(p), int(v)) for p, v in (ties or {}).items()))
    if any(v not in (0, 1) for _, v in tie):
        raise ModelError(f"ties must be 0 or 1: {dict(tie)}")
    with _LOCK:
        got = _cached(str(vfile), vfile.stat().st_mtime_ns, module, cycles, ck, q,
                      period_ns, str(run_dir) if run_dir else None, tie)
    return list(got) if both else [r for _, r in got]


@functools.lru_cache(maxsize=64)
def _cached(vfile, _mtime, module, cycles, ck, q, period_ns, run_dir, tie=()):
    half = period_ns / 2
    wait = half - SAMPLE_BEFORE * period_ns
    run = Path(run_dir) if run_dir else repo_root() / "build" / "run" / "model" / module
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    tb = run / "tb.v"
    tb.write_text(_TB.format(module=module, ck=ck, q=q, half=half, wait=wait,
                             rest=SAMPLE_BEFORE * period_ns, cycles=cycles,
                             ties="".join(f", .{p}(1'b{v})" for p, v in tie)))
    p = subprocess.run(["iverilog", "-gspecify", "-s", "cideq_tb", "-o", str(run / "tb.vvp"),
                        str(tb), vfile], capture_output=True, text=True, cwd=run)
    if p.returncode != 0:
        raise ModelError(f"iverilog failed on {vfile}: {p.stderr.strip()}")
    p = subprocess.run(["vvp", "-n", str(run / "tb.vvp")], capture_output=True, text=True,
                       cwd=run)
    if p.returncode != 0:
        raise ModelError(f"vvp failed on {vfile}: {p.stderr.strip()}")
    seq = {"F": [], "Q": []}
    for line in p.stdout.splitlines():
        t = line.split()
        if len(t) == 3 and t[0] in seq:
            seq[t[0]].append(int(t[2]) if t[2] in "01" else -1)
    if len(seq["Q"]) != cycles or len(seq["F"]) != cycles:
        raise ModelError(f"model printed {len(seq['Q'])} + {len(seq['F'])} samples, expected "
                         f"{cycles} each")
    return tuple(zip(seq["F"], seq["Q"]))


def sampled(vfile, module, inputs: dict, events, samples, run_dir, starts=({},), q="Q"):
    """The model's `q` sampled 1 ps before each time in `samples` (s), with its inputs
    switched at the given times: inputs {port: level at t = 0}, events [(t, port, level)].
    One instance per entry of `starts`, {reg: level} forced at t = 1 ps (a state the silicon
    may start in); {} leaves the model's own initial state.  A cell without inputs (a tie)
    takes inputs={} and events=[].  Returns [[q before each sample] per start], x/z as -1."""
    ev = [(t, port, v) for t, port, v in events] + [(t - 1e-12, "", k) for k, t in enumerate(samples)]
    ev.sort(key=lambda e: e[0])
    n = len(starts)
    body, now = [], 0
    for t, port, v in ev:
        ps = round(t * 1e12)
        if ps > now:
            body.append(f"    #{ps - now};")
            now = ps
        if port:
            body.append(f"    {port} = 1'b{v};")
        else:
            body.append(f'    $display("Q %0d{" %b" * n}", {v}, {", ".join(f"q{i}" for i in range(n))});')
    conn = [f".{p}({p})" for p in inputs]
    inst = "\n".join(f"  {module} d{i} ({', '.join(conn + [f'.{q}(q{i})'])});" for i in range(n))
    force = " ".join(f"d{i}.{r} = 1'b{lv};" for i, st in enumerate(starts) for r, lv in st.items())
    regs = "".join(f"  reg {p} = 1'b{lv};\n" for p, lv in inputs.items())
    tb = (f"`timescale 1ps/1ps\nmodule tb;\n{regs}  wire {', '.join(f'q{i}' for i in range(n))};\n"
          f"{inst}\n  initial begin #1; {force} end\n  initial begin\n" + "\n".join(body)
          + "\n    $finish;\n  end\nendmodule\n")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tb.v").write_text(tb)
    p = subprocess.run(["iverilog", "-gspecify", "-s", "tb", "-o", "tb.vvp", "tb.v",
                        str(Path(vfile).resolve())], cwd=run_dir, capture_output=True, text=True)
    if p.returncode != 0:
        raise ModelError(f"iverilog failed on {vfile}: {p.stderr.strip()}")
    p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=run_dir, capture_output=True, text=True)
    if p.returncode != 0:
        raise ModelError(f"vvp failed on {vfile}: {p.stderr.strip()}")
    out = [ln.split() for ln in p.stdout.splitlines() if ln.startswith("Q ")]
    if len(out) != len(samples):
        raise ModelError(f"model printed {len(out)} samples, expected {len(samples)}")
    return [[int(x[2 + i]) if x[2 + i] in "01" else -1 for x in out] for i in range(n)]
