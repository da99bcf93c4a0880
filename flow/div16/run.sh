#!/usr/bin/env bash
# A block of cideq cells (div16 unless CIDEQ_DESIGN says otherwise): platform copy -> ORFS
# (place & route on CideqTallSite) -> kit DRC -> kit LVS -> STA at the corners of spec.csv
# (OpenRCX per corner, OpenSTA).
# Everything is written under build/run/flow/<design>/ (the run, and the platform copy in
# its platform/ folder: two designs never share a folder).  Exits non-zero on any miss;
# prints the counts, each line led by the design's name.
#
# Inputs: build/lib.gds, lib/*.lib (the Liberty of every corner in spec.csv), cdl/*.cdl,
# lef/cideq_tall.lef, the design's structural netlist
# Environment: FLOW_HOME (/opt/orfs/flow), PDK_ROOT (/opt/pdk), NUM_CORES (2);
# CIDEQ_DESIGN the top module and run name (div16), CIDEQ_NETLIST its netlist
# (flow/div16/div16.v; a relative path is taken from the repository root);
# CIDEQ_LIB_GDS, CIDEQ_LIBERTY (the LEF's), CIDEQ_LEF, CIDEQ_CDL_DIR override the inputs;
# CIDEQ_LIB_DIR the folder of the corners' Liberty files (default lib/).
set -euo pipefail

HERE=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
OUT=$ROOT/build/run/flow
DESIGN=${CIDEQ_DESIGN:-div16}
NETLIST=${CIDEQ_NETLIST:-$HERE/div16.v}
case "$NETLIST" in /*) ;; *) NETLIST=$ROOT/$NETLIST ;; esac
RUN=$OUT/$DESIGN
PLAT=$RUN/platform
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
KIT=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
NUM_CORES=${NUM_CORES:-2}
KPY=${PYTHON_EXE:-/opt/eda/bin/python3}              # runs the kit's run_drc.py / run_lvs.py
if [ -x "$ROOT/.venv/bin/python" ]; then PY=$ROOT/.venv/bin/python; else PY=$KPY; fi
export PYTHONPATH=$ROOT${PYTHONPATH:+:$PYTHONPATH}
export TMPDIR=/tmp

LIB_GDS=${CIDEQ_LIB_GDS:-$ROOT/build/lib.gds}
LIB_DIR=${CIDEQ_LIB_DIR:-$ROOT/lib}
LIBERTY=${CIDEQ_LIBERTY:-$LIB_DIR/cideq_tall_typ_1p20V_27C.lib}
LEF=${CIDEQ_LEF:-$ROOT/lef/cideq_tall.lef}
CDL_DIR=${CIDEQ_CDL_DIR:-$ROOT/cdl}

fail() { echo "$DESIGN: FAIL: $*" >&2; exit 1; }
now() { date +%s; }
T0=$(now)
[[ "$DESIGN" =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || fail "CIDEQ_DESIGN '$DESIGN' is not a module name"
[ -f "$NETLIST" ] || fail "no netlist $NETLIST"
grep -Eq "^[[:space:]]*module[[:space:]]+$DESIGN[[:space:](;]" "$NETLIST" || fail "no module $DESIGN in $NETLIST"
for f in "$LIB_GDS" "$LIBERTY"; do [ -f "$f" ] || fail "missing input $f"; done
ls "$CDL_DIR"/*.cdl >/dev/null 2>&1 || fail "no $CDL_DIR/*.cdl"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "no ORFS at $FLOW_HOME"
# constraint.sdc, derate_*.sdc and config.mk as spec.csv says; every STA corner's Liberty
"$PY" "$HERE/spec.py" check "$HERE" || fail "constraint.sdc / config.mk do not follow spec.csv"
CORNERS=$("$PY" "$HERE/spec.py" corners) || fail "spec.csv"
while read -r corner lib _rc _rules; do
  [ -f "$LIB_DIR/$lib" ] || fail "no Liberty file for STA corner $corner: $LIB_DIR/$lib"
done <<< "$CORNERS"

rm -rf "$RUN" "$PLAT"
mkdir -p "$RUN" "$PLAT"

# ---- 1. LEF (must equal the committed one) and its pins against the GDS
"$PY" "$HERE/check.py" lef "$LIB_GDS" "$LIBERTY" "$LEF" "$RUN/cideq_tall.lef" || fail "LEF"
[ -f "$LEF" ] || LEF=$RUN/cideq_tall.lef

# ---- 2. platform copy (without the SRAM and IO views) with our views in cideq/
rsync -a --exclude 'RM_IHPSG13*' --exclude 'sg13g2_io*' --exclude 'bondpad_70x70*' \
  "$FLOW_HOME/platforms/ihp-sg13g2/" "$PLAT/"
mkdir -p "$PLAT/cideq"
cp "$LEF" "$PLAT/cideq/cideq_tall.lef"
while read -r corner lib _rc _rules; do cp "$LIB_DIR/$lib" "$PLAT/cideq/$lib"; done <<< "$CORNERS"
cp "$LIB_GDS" "$PLAT/cideq/cideq_lib.gds"
cat "$CDL_DIR"/*.cdl > "$PLAT/cideq/cideq_cells.cdl"

# ---- 3. floorplan size from the cell widths, then ORFS
FP=$("$PY" "$HERE/check.py" floorplan "$PLAT/cideq/cideq_tall.lef" "$NETLIST") || fail "floorplan"
echo "$DESIGN: floorplan $FP"
export $FP
export CIDEQ_FLOW_DIR=$HERE CIDEQ_PLATFORM=$PLAT NUM_CORES WORK_HOME=$RUN FLOW_HOME
export CIDEQ_DESIGN=$DESIGN CIDEQ_NETLIST=$NETLIST    # config.mk: DESIGN_NAME, VERILOG_FILES
T1=$(now)
if ! make -C "$RUN" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$HERE/config.mk" > "$RUN/flow.log" 2>&1; then
  grep -E "ERROR|Error" "$RUN/flow.log" | head -20 >&2
  fail "ORFS (log: $RUN/flow.log)"
fi
T2=$(now)
RES=$RUN/results/ihp-sg13g2/$DESIGN/base
REP=$RUN/reports/ihp-sg13g2/$DESIGN/base
GDS=$RES/6_final.gds
[ -f "$GDS" ] || fail "no $GDS"
status=0
"$PY" "$HERE/check.py" masters "$RES/6_final.def" || status=1
"$PY" "$HERE/check.py" route_drc "$REP/5_route_drc.rpt" || status=1

# ---- 4. CDL of the routed block (fillers included), with our cells' subcircuits
cat > "$RUN/cdl.tcl" <<TCL
read_db $RES/6_final.odb
write_cdl -include_fillers -masters {$PLAT/cideq/cideq_cells.cdl} $RUN/${DESIGN}_block.cdl
TCL
openroad -exit -no_splash -threads "$NUM_CORES" "$RUN/cdl.tcl" > "$RUN/cdl.log" 2>&1 || fail "write_cdl (log: $RUN/cdl.log)"
cat "$PLAT/cideq/cideq_cells.cdl" "$RUN/${DESIGN}_block.cdl" > "$RUN/$DESIGN.cdl"

# ---- 5. kit DRC, full deck (main + maximal), no density.  --mp=1: one KLayout
# runs all rule tables; on a block this small it is ~4x faster than --mp=2.
# --density_thr sets the threads of every deck (default: all cores of the machine).
# KLayout 0.30 has crashed (signal 11) once at the exit of the maximal deck after
# writing its report; then run_drc.py writes no full report: run it once more.
LYRDB=
for attempt in 1 2; do
  rm -rf "$RUN/drc"; mkdir -p "$RUN/drc"
  drc_rc=0   # 1 on violations as well as on a crash: the report decides, not the code
  "$KPY" "$KIT/libs.tech/klayout/tech/drc/run_drc.py" --path="$GDS" --topcell="$DESIGN" --run_mode=deep \
    --no_density --mp="${DRC_MP:-1}" --density_thr="$NUM_CORES" --run_dir="$RUN/drc" > "$RUN/drc.log" 2>&1 || drc_rc=$?
  echo "$DESIGN: kit DRC exit code $drc_rc"
  LYRDB=$(find "$RUN/drc" -maxdepth 1 -name '*_full.lyrdb' | sort | head -1)
  [ -n "$LYRDB" ] && break
  echo "$DESIGN: kit DRC attempt $attempt wrote no full report: $(grep -m1 -o 'Signal number: [0-9]*' "$RUN/drc.log" || tail -1 "$RUN/drc.log")"
done
T3=$(now)
[ -n "$LYRDB" ] || fail "kit DRC wrote no report (log: $RUN/drc.log)"
"$PY" "$HERE/check.py" drc "$LYRDB" "$RUN/drc.log" || status=1

# ---- 5b. cideq check tall on the routed block (cideq/checks/tall.py): every placed
# cell against the tall template, and rule tall.d (every N+/P+ Activ within
# tall.tap_distance of a ptap/ntap) over the whole block.  Its report is written
# beside the kit's (drc/); any finding (or a check that cannot run) fails the run.
tall_rc=0   # 1 on findings, 2 on bad input: the count in the output is printed either way
"$PY" -m cideq.cli check tall "$GDS" --report "$RUN/drc/${DESIGN}_tall.lyrdb" \
  > "$RUN/check_tall.log" 2>&1 || tall_rc=$?
tall_n=$(sed -n 's/^cideq check tall: .* \([0-9][0-9]*\) finding(s),.*/\1/p' "$RUN/check_tall.log")
sed -n 's/^\(tall\.[a-z]*: [0-9]*\)$/check tall: \1/p' "$RUN/check_tall.log"
if [ -z "$tall_n" ]; then
  echo "check tall: did not run: $(tail -1 "$RUN/check_tall.log")"; status=1
else
  echo "check tall: $tall_n finding(s) in $RUN/drc/${DESIGN}_tall.lyrdb"
  [ "$tall_rc" = 0 ] && [ "$tall_n" = 0 ] || status=1
fi

# ---- 6. kit LVS on a flattened copy without the cells' labels (check.py lvs_gds
# says why); the exit code says nothing: read the result
mkdir -p "$RUN/lvs"
"$PY" "$HERE/check.py" lvs_gds "$GDS" "$RUN/lvs/${DESIGN}_flat.gds" "$DESIGN" || fail "LVS copy"
lvs_rc=0   # run_lvs.py exits 0 on a mismatch too: the log decides
"$KPY" "$KIT/libs.tech/klayout/tech/lvs/run_lvs.py" --layout="$RUN/lvs/${DESIGN}_flat.gds" --netlist="$RUN/$DESIGN.cdl" --topcell="$DESIGN" \
  --run_mode=deep --run_dir="$RUN/lvs" > "$RUN/lvs.log" 2>&1 || lvs_rc=$?
echo "$DESIGN: kit LVS exit code $lvs_rc"
T4=$(now)
"$PY" "$HERE/check.py" lvs "$RUN/lvs.log" || status=1

# ---- 6b. supplies by metal alone: the kit deck joins every ptap to one substrate net, so
# a rail cut off from the power grid still matches in LVS when its cells have ptaps (issue
# 19).  Every placed cell's VDD/VSS label must reach the block's pin of its name through
# metal and vias (check.py supply_opens).
"$PY" "$HERE/check.py" supply "$GDS" "$DESIGN" || status=1

# ---- 7. STA at the corners of spec.csv (issue 6).  Per corner: OpenRCX extracts a
# SPEF from the routed block with the corner's rules (rcx.tcl), then OpenSTA reads
# the corner's Liberty and SPEF, the flow's final SDC and the corner's derates and
# writes its reports (sta.tcl; one run per corner: sta.tcl says why).  Both run
# through ORFS `make run`, so config.mk (corner -> Liberty -> rules) is their
# environment.  Reports in $RUN/sta/<corner>/.  `make run` pipes openroad through
# tee (the exit code is tee's): the scripts' last lines decide.  Then spec.py
# compares what STA used (write_sdc, Liberty files, rules per SPEF) with spec.csv,
# and check.py reads every check: a violation must be a "<design> STA" row of
# tests/unmet.csv (issue 6 for div16, check.py STA_ISSUES) and every such row a violation.
STA=$RUN/sta
rm -rf "$STA"
mkdir -p "$STA"
export CIDEQ_STA_DIR=$STA
while read -r corner lib _rc _rules; do
  "$PY" -m cideq.liberty.check mpw-tcl "$LIB_DIR/$lib" --out "$STA/mpw_$corner.tcl" \
    || fail "pulse-width tables of $lib"
done <<< "$CORNERS"
while read -r corner _lib _rc _rules; do
  CIDEQ_RCX_CORNER=$corner make -C "$RUN" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$HERE/config.mk" \
    RUN_SCRIPT="$HERE/rcx.tcl" RUN_LOG_NAME_STEM="7_rcx_$corner" run > "$STA/rcx_$corner.log" 2>&1 < /dev/null \
    || fail "rcx $corner: make (log: $STA/rcx_$corner.log)"
  grep -qx "rcx: corner $corner wrote $STA/$corner.spef" "$STA/rcx_$corner.log" \
    || fail "rcx $corner: no SPEF (log: $STA/rcx_$corner.log)"
  CIDEQ_STA_CORNER=$corner make -C "$RUN" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$HERE/config.mk" \
    RUN_SCRIPT="$HERE/sta.tcl" RUN_LOG_NAME_STEM="7_sta_$corner" run > "$STA/sta_$corner.log" 2>&1 < /dev/null \
    || fail "STA $corner: make (log: $STA/sta_$corner.log)"
  [ -f "$STA/$corner/done" ] || fail "STA $corner did not finish (log: $STA/sta_$corner.log)"
done <<< "$CORNERS"
T5=$(now)
"$PY" "$HERE/spec.py" used "$STA" "$NETLIST" | tee "$STA/used.txt" || status=1
"$PY" "$HERE/check.py" sta "$STA" "" "" "$DESIGN" | tee "$STA/summary.txt" || status=1
echo "$DESIGN: time STA $((T5 - T4)) s (OpenRCX + OpenSTA at $(wc -l <<< "$CORNERS") corners)"

echo "$DESIGN: time ORFS $((T2 - T1)) s, DRC $((T3 - T2)) s, LVS $((T4 - T3)) s, total $((T4 - T0)) s"
echo "$DESIGN: GDS $GDS"
[ "$status" = 0 ] || fail "see above"
echo "$DESIGN: PASS"
