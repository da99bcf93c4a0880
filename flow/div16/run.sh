#!/usr/bin/env bash
# div16 block: platform copy -> ORFS (place & route on CideqTallSite) -> kit DRC -> kit LVS.
# Everything is written under build/run/flow/ (platform copy in build/run/flow/platform,
# the run in build/run/flow/div16).  Exits non-zero on any miss; prints the counts.
#
# Inputs: build/lib.gds, lib/cideq_tall_tt_1p20V_27C.lib, cdl/*.cdl, lef/cideq_tall.lef
# Environment: FLOW_HOME (/opt/orfs/flow), PDK_ROOT (/opt/pdk), NUM_CORES (2);
# CIDEQ_LIB_GDS, CIDEQ_LIBERTY, CIDEQ_LEF, CIDEQ_CDL_DIR override the inputs.
set -euo pipefail

HERE=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
OUT=$ROOT/build/run/flow
RUN=$OUT/div16
PLAT=$OUT/platform
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
KIT=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
NUM_CORES=${NUM_CORES:-2}
KPY=${PYTHON_EXE:-/opt/eda/bin/python3}              # runs the kit's run_drc.py / run_lvs.py
if [ -x "$ROOT/.venv/bin/python" ]; then PY=$ROOT/.venv/bin/python; else PY=$KPY; fi
export PYTHONPATH=$ROOT${PYTHONPATH:+:$PYTHONPATH}
export TMPDIR=/tmp

LIB_GDS=${CIDEQ_LIB_GDS:-$ROOT/build/lib.gds}
LIBERTY=${CIDEQ_LIBERTY:-$ROOT/lib/cideq_tall_tt_1p20V_27C.lib}
LEF=${CIDEQ_LEF:-$ROOT/lef/cideq_tall.lef}
CDL_DIR=${CIDEQ_CDL_DIR:-$ROOT/cdl}

fail() { echo "div16: FAIL: $*" >&2; exit 1; }
now() { date +%s; }
T0=$(now)
for f in "$LIB_GDS" "$LIBERTY"; do [ -f "$f" ] || fail "missing input $f"; done
ls "$CDL_DIR"/*.cdl >/dev/null 2>&1 || fail "no $CDL_DIR/*.cdl"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "no ORFS at $FLOW_HOME"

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
cp "$LIBERTY" "$PLAT/cideq/cideq_tall_tt.lib"
cp "$LIB_GDS" "$PLAT/cideq/cideq_lib.gds"
cat "$CDL_DIR"/*.cdl > "$PLAT/cideq/cideq_cells.cdl"

# ---- 3. floorplan size from the cell widths, then ORFS
FP=$("$PY" "$HERE/check.py" floorplan "$PLAT/cideq/cideq_tall.lef" "$HERE/div16.v") || fail "floorplan"
echo "div16: floorplan $FP"
export $FP
export CIDEQ_FLOW_DIR=$HERE CIDEQ_PLATFORM=$PLAT NUM_CORES WORK_HOME=$RUN FLOW_HOME
T1=$(now)
if ! make -C "$RUN" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$HERE/config.mk" > "$RUN/flow.log" 2>&1; then
  grep -E "ERROR|Error" "$RUN/flow.log" | head -20 >&2
  fail "ORFS (log: $RUN/flow.log)"
fi
T2=$(now)
RES=$RUN/results/ihp-sg13g2/div16/base
REP=$RUN/reports/ihp-sg13g2/div16/base
GDS=$RES/6_final.gds
[ -f "$GDS" ] || fail "no $GDS"
status=0
"$PY" "$HERE/check.py" masters "$RES/6_final.def" || status=1
"$PY" "$HERE/check.py" route_drc "$REP/5_route_drc.rpt" || status=1

# ---- 4. CDL of the routed block (fillers included), with our cells' subcircuits
cat > "$RUN/cdl.tcl" <<TCL
read_db $RES/6_final.odb
write_cdl -include_fillers -masters {$PLAT/cideq/cideq_cells.cdl} $RUN/div16_block.cdl
TCL
openroad -exit -no_splash -threads "$NUM_CORES" "$RUN/cdl.tcl" > "$RUN/cdl.log" 2>&1 || fail "write_cdl (log: $RUN/cdl.log)"
cat "$PLAT/cideq/cideq_cells.cdl" "$RUN/div16_block.cdl" > "$RUN/div16.cdl"

# ---- 5. kit DRC, full deck (main + maximal), no density.  --mp=1: one KLayout
# runs all rule tables; on a block this small it is ~4x faster than --mp=2.
# --density_thr sets the threads of every deck (default: all cores of the machine).
# KLayout 0.30 has crashed (signal 11) once at the exit of the maximal deck after
# writing its report; then run_drc.py writes no full report: run it once more.
LYRDB=
for attempt in 1 2; do
  rm -rf "$RUN/drc"; mkdir -p "$RUN/drc"
  drc_rc=0   # 1 on violations as well as on a crash: the report decides, not the code
  "$KPY" "$KIT/libs.tech/klayout/tech/drc/run_drc.py" --path="$GDS" --topcell=div16 --run_mode=deep \
    --no_density --mp="${DRC_MP:-1}" --density_thr="$NUM_CORES" --run_dir="$RUN/drc" > "$RUN/drc.log" 2>&1 || drc_rc=$?
  echo "div16: kit DRC exit code $drc_rc"
  LYRDB=$(find "$RUN/drc" -maxdepth 1 -name '*_full.lyrdb' | sort | head -1)
  [ -n "$LYRDB" ] && break
  echo "div16: kit DRC attempt $attempt wrote no full report: $(grep -m1 -o 'Signal number: [0-9]*' "$RUN/drc.log" || tail -1 "$RUN/drc.log")"
done
T3=$(now)
[ -n "$LYRDB" ] || fail "kit DRC wrote no report (log: $RUN/drc.log)"
"$PY" "$HERE/check.py" drc "$LYRDB" "$RUN/drc.log" || status=1

# ---- 6. kit LVS on a flattened copy without the cells' labels (check.py lvs_gds
# says why); the exit code says nothing: read the result
mkdir -p "$RUN/lvs"
"$PY" "$HERE/check.py" lvs_gds "$GDS" "$RUN/lvs/div16_flat.gds" div16 || fail "LVS copy"
lvs_rc=0   # run_lvs.py exits 0 on a mismatch too: the log decides
"$KPY" "$KIT/libs.tech/klayout/tech/lvs/run_lvs.py" --layout="$RUN/lvs/div16_flat.gds" --netlist="$RUN/div16.cdl" --topcell=div16 \
  --run_mode=deep --run_dir="$RUN/lvs" > "$RUN/lvs.log" 2>&1 || lvs_rc=$?
echo "div16: kit LVS exit code $lvs_rc"
T4=$(now)
"$PY" "$HERE/check.py" lvs "$RUN/lvs.log" || status=1

echo "div16: time ORFS $((T2 - T1)) s, DRC $((T3 - T2)) s, LVS $((T4 - T3)) s, total $((T4 - T0)) s"
echo "div16: GDS $GDS"
[ "$status" = 0 ] || fail "see above"
echo "div16: PASS"
