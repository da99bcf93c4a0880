"""Damaged copies of the div16 timing spec and of what the STA step used, made by script.

* spec_rows(spec_csv)              every value row of spec.csv, as (kind, name, object)
* damage_spec(spec_csv, out, key)  a copy of spec.csv with the value of that one row changed:
                                   numbers x 1.5 (a min input/output delay x 0.5: it stays
                                   below its max), "none" -> 0.1, a Liberty / RC corner /
                                   rules file -> the next corner's, a delay_clock -> the next clock
* USED_DAMAGES                     one change in a copy of the STA step's output folder
                                   (sta/<corner>/used.sdc, inputs.csv, rcx_<corner>.log):
                                   damage_used(sta_dir, out, name) writes it
* CONFIG_DAMAGES                   one change in a copy of config.mk: damage_config(src, out, name)
* synthetic_sta(out, ...)          a minimal STA folder in sta.tcl's layout and OpenSTA's report
                                   format, with chosen slacks, for flow/div16/check.py sta

Each damaged copy holds exactly one changed value; the readers must flag it.
"""
import csv
import re
import shutil
from pathlib import Path

TEXT_KINDS = {("corner", "liberty"), ("corner", "rc"), ("rc", "rules")}


def _rows(spec_csv):
    with open(spec_csv, newline="") as f:
        return list(csv.DictReader(f))


def spec_rows(spec_csv):
    return [(r["kind"], r["name"], r["object"]) for r in _rows(spec_csv)]


def _next(values, v):
    values = sorted(set(values))
    return values[(values.index(v) + 1) % len(values)]


def damage_spec(spec_csv, out, key):
    """Copy of spec.csv with the value of row `key` changed; returns (out, old, new)."""
    rows = _rows(spec_csv)
    row = next(r for r in rows if (r["kind"], r["name"], r["object"]) == tuple(key))
    old = row["value"]
    kind, obj = row["kind"], row["object"]
    if kind == "delay_clock":
        clocks = [r["name"] for r in rows if r["kind"] in ("clock", "generated_clock")]
        new = _next(clocks, old)
    elif (kind, obj) in TEXT_KINDS or kind == "rc":
        same = [r["value"] for r in rows if (r["kind"], r["object"]) == (kind, obj)]
        new = _next(same, old)
    elif old == "none":
        new = "0.1"
    elif kind in ("input_delay", "output_delay") and row["name"] == "min":
        new = f"{float(old) * 0.5:g}"
    else:
        new = f"{float(old) * 1.5:g}"
    assert new != old, key
    row["value"] = new
    with open(out, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    return Path(out), old, new


def _sub(path, pattern, repl, count=1):
    text = Path(path).read_text()
    new, n = re.subn(pattern, repl, text, count=count, flags=re.M)
    assert n, f"{pattern!r} not in {path}"
    Path(path).write_text(new)


# name -> (file under the STA folder, regex, replacement)
USED_DAMAGES = {
    "period": ("tt/used.sdc", r"(create_clock -name clk_in -period )0\.2500", r"\g<1>0.2600"),
    "input_transition": ("tt/used.sdc", r"(set_input_transition )\S+", r"\g<1>0.0600"),
    "divide_by": ("tt/used.sdc", r"(-divide_by )16 ", r"\g<1>8 "),
    "generated_pin": ("tt/used.sdc", r"(-divide_by 4 \[get_pins \{)u_tspc2/Q", r"\g<1>u_msr3/Q"),
    "uncertainty_setup": ("ss/used.sdc", r"(set_clock_uncertainty -setup )\S+( clk_d16)", r"\g<1>0.0200\2"),
    "uncertainty_hold": ("ff/used.sdc", r"(set_clock_uncertainty -hold )\S+( clk_in)", r"\g<1>0.0000\2"),
    "derate_ss_late": ("ss/used.sdc", r"^(set_timing_derate.*-late.*) \S+$", r"\g<1> 1.1000"),
    "derate_tt_early": ("tt/used.sdc", r"^(set_timing_derate.*-early.*) \S+$", r"\g<1> 0.9000"),
    "derate_ff_net_late": ("ff/used.sdc", r"^(set_timing_derate.*-late.*)$", r"\1\nset_timing_derate -net_delay -late 1.0800"),
    "derate_tt_cell_early": ("tt/used.sdc", r"^(set_timing_derate.*-early.*)$", r"\1\nset_timing_derate -cell_delay -early 0.9200"),
    "max_transition": ("ss/used.sdc", r"(set_max_transition )\S+( \[current_design\])", r"\g<1>0.1000\2"),
    "max_capacitance": ("ff/used.sdc", r"(set_max_capacitance )\S+( \[current_design\])", r"\g<1>0.2000\2"),
    "load_clk_div2": ("tt/used.sdc", r"(set_load -pin_load )\S+( \[get_ports \{clk_div2\}\])", r"\g<1>0.0050\2"),
    "load_clk_div16": ("ss/used.sdc", r"(set_load -pin_load )\S+( \[get_ports \{clk_div16\}\])", r"\g<1>0.0350\2"),
    "reset_delay_max": ("ss/used.sdc", r"(set_input_delay )\S+( -clock \[get_clocks \{clk_d2\}\] -max .*reset_b)", r"\g<1>0.4000\2"),
    "reset_delay_min": ("ff/used.sdc", r"(set_input_delay )\S+( -clock \[get_clocks \{clk_d2\}\] -min .*reset_b)", r"\g<1>0.0000\2"),
    "reset_delay_clock": ("tt/used.sdc", r"(set_input_delay \S+ -clock \[get_clocks \{)clk_d2(\}\] -max)", r"\g<1>clk_in\2"),
    "reset_delay_missing": ("tt/used.sdc", r"^set_input_delay .* -min .*reset_b.*$", ""),
    "reset_transition": ("ss/used.sdc", r"(set_input_transition )\S+( \[get_ports \{reset_b\}\])", r"\g<1>0.2000\2"),
    "output_delay": ("tt/used.sdc", r"^(set_input_transition.*)$", r"\1\nset_output_delay 0.1000 -clock [get_clocks {clk_in}] [get_ports {clk_div16}]"),
    "extra_limit": ("tt/used.sdc", r"^(set_max_transition.*)$", r"\1\nset_max_transition 0.0500 [get_clocks {clk_in}]"),
    "pulse_width_missing": ("ff/used.sdc", r"^set_min_pulse_width .*u_tspc2/CK.*$", ""),
    "pulse_width_zero": ("tt/used.sdc", r"^(set_min_pulse_width )\S+( .*u_tspc1/CK.*)$", r"\g<1>0.0000\2"),
    "corner_liberty": ("ss/inputs.csv", r"^(ss,.*/)cideq_tall_slow_1p08V_125C\.lib", r"\1cideq_tall_fast_1p32V_m40C.lib"),
    "corner_spef": ("ff/inputs.csv", r"^(ff,[^,]*,.*/)ff\.spef$", r"\1ss.spef"),
    "corner_missing": ("tt/inputs.csv", r"^tt,", "ss,"),
    "corner_rules": ("rcx_ss.log", r"ihp-sg13g2\.max\.magic\.rules", "ihp-sg13g2.nom.magic.rules"),
    "parasitics": ("tt/parasitics.rpt", r"Found 0 unannotated drivers\.", "Found 2 unannotated drivers."),
    "clock_period_reported": ("ss/clocks.rpt", r"^(clk_d16\s+)4\.00", r"\g<1>2.00"),
}


def damage_used(sta_dir, out, name):
    """Copy of the STA folder (reports, logs; not the SPEFs) with one damage."""
    sta_dir, out = Path(sta_dir), Path(out)
    shutil.copytree(sta_dir, out, ignore=shutil.ignore_patterns("*.spef"))
    rel, pattern, repl = USED_DAMAGES[name]
    _sub(out / rel, pattern, repl)
    return out


CONFIG_DAMAGES = {
    "ss_liberty": (r"(CIDEQ_LIBS_ss\s*=\s*)\$\(ADDITIONAL_SLOW_LIBS\)", r"\1$(ADDITIONAL_FAST_LIBS)"),
    "slow_lib_file": (r"(ADDITIONAL_SLOW_LIBS\s*=.*/)cideq_tall_slow_1p08V_125C\.lib", r"\1cideq_tall_typ_1p20V_27C.lib"),
    "ss_rules": (r"(CIDEQ_RCX_RULES_ss\s*=.*)max\.magic", r"\1nom.magic"),
    "ff_rules": (r"(CIDEQ_RCX_RULES_ff\s*=.*)min\.magic", r"\1max.magic"),
    "orfs_rcx": (r"^override export RCX_RULES.*$", "override export RCX_RULES = $(CIDEQ_RCX_RULES_ss)"),
    "corners": (r"(CIDEQ_STA_CORNERS\s*=\s*)ss tt ff", r"\1ss tt"),
}


def damage_config(src, out, name):
    shutil.copy(src, out)
    pattern, repl = CONFIG_DAMAGES[name]
    _sub(out, pattern, repl)
    return Path(out)


def synthetic_sta(out, corners=("tt",), slew_slack=0.01, min_period=True, endpoints=None, mpw=True,
                  recovery_slack=0.1, removal_slack=0.05, async_pins=("u_msr3/RESET_B",)):
    """A minimal STA folder: u_tspc1 drives clk_div2 (net), slack of its slew check chosen;
    min_period on u_tspc1/CK unless min_period is False; u_msr3/RESET_B on net reset_b with
    recovery and removal slacks chosen (rows for the pins of async_pins only); endpoints.rpt
    as OpenSTA's report_checks -format end writes it, unless endpoints (a report text) is given."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    row = lambda pin, a, b, s: f"{pin:<38}{a:>8.4f}{b:>10.4f}{s:>10.4f} ({'MET' if s >= 0 else 'VIOLATED'})"
    head = "Pin                                      Limit      Slew     Slack\n" + "-" * 66 + "\n"
    end_head = ("\n                                      Required    Actual\n"
                "Endpoint                                 Delay     Delay     Slack\n" + "-" * 66 + "\n")
    for c in corners:
        d = out / c
        d.mkdir(exist_ok=True)
        (d / "pins.csv").write_text("pin,net\nu_tspc1/CK,ck0\nu_tspc1/Q,clk_div2\nu_msr3/RESET_B,reset_b\n"
                                    "clk_div2,clk_div2\nreset_b,reset_b\n")
        (d / "paths.rpt").write_text("(full paths: not read)\n")
        if endpoints is None:
            text = "min_delay/hold group asynchronous\n" + end_head + "".join(
                row(f"{p} (cideq_msr_div2)", 0.2, 0.2 + removal_slack, removal_slack) + "\n" for p in async_pins)
            text += "\nmax_delay/setup group asynchronous\n" + end_head + "".join(
                row(f"{p} (cideq_msr_div2)", 0.6, 0.6 - recovery_slack, recovery_slack) + "\n" for p in async_pins)
        else:
            text = endpoints
        (d / "endpoints.rpt").write_text(text)
        lim = 0.075
        (d / "check_max_slew.rpt").write_text("max slew\n" + head + row("u_tspc1/Q", lim, lim - slew_slack, slew_slack) + "\n"
                                              + row("clk_div2", lim, lim - slew_slack - 0.0001, slew_slack + 0.0001) + "\n")
        (d / "check_max_capacitance.rpt").write_text("max capacitance\n" + head + row("u_tspc1/Q", 0.1, 0.057, 0.043) + "\n")
        (d / "check_min_capacitance.rpt").write_text("min capacitance\n" + head + row("u_tspc1/Q", 0.001, 0.057, 0.056) + "\n")
        w = (0.059, 0.037) if mpw else (0.0, 0.0)
        (d / "check_min_pulse_width.rpt").write_text(head + row("u_tspc1/CK (high)", w[0], 0.12, 0.12 - w[0]) + "\n"
                                                     + row("u_tspc1/CK (low)", w[1], 0.13, 0.13 - w[1]) + "\n")
        (d / "check_min_period.rpt").write_text(head + row("u_tspc1/CK", 0.25, 0.2, 0.05) + "\n" if min_period else "")
        (d / "done").write_text("")
    return out


def unmet_copy(out, rows):
    """An unmet.csv with the given (figure, target, measured, issue) rows."""
    with open(out, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["figure", "target", "measured", "issue"])
        w.writerows(rows)
    return Path(out)
