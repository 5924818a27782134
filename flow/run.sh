#!/bin/bash
# ketref_ctrl through the kit's stock ORFS flow, OpenSTA at the slow and fast libraries, the kit's DRC.
# Prints setup_slack_ns, hold_slack_ns and drc_violations; any failed step exits non-zero with no figure.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
# the flow's work: the bench's own run folder under signoff, else build/flow (never in the sources)
if [ -n "${SIGNOFF_DIR:-}" ]; then WORK=$(cd "$SIGNOFF_DIR" && pwd)/flow; else WORK=$ROOT/build/flow; fi
export PDK=ihp-sg13g2 TMPDIR=/tmp   # yosys-abc hangs with a long TMPDIR
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
KLAYOUT_TECH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
LIBS=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() { echo "error: flow: $*" >&2; exit 1; }
step() {  # step NAME TIMEOUT_S COMMAND...: its log in $WORK/NAME.log
  local name=$1 limit=$2; shift 2
  timeout "$limit" "$@" > "$WORK/$name.log" 2>&1 || fail "$name failed or timed out ($WORK/$name.log)"
}

rm -rf "$WORK" && mkdir -p "$WORK"    # no result of an earlier run is ever read
step orfs 1800 make -C "$WORK" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
  WORK_HOME="$WORK" KETREF_ROOT="$ROOT"
RES=$WORK/results/ihp-sg13g2/ketref_ctrl/base
for f in 6_final.odb 6_final.spef 6_final.gds; do [ -s "$RES/$f" ] || fail "no $f"; done

# OpenSTA on the routed design with its extracted RC, each library loaded in turn
for corner in slow fast; do
  case $corner in
    slow) lib=$LIBS/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$LIBS/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  ODB=$RES/6_final.odb SPEF=$RES/6_final.spef SDC=$ROOT/flow/ketref_ctrl.sdc LIB=$lib CORNER=$corner \
    step "sta_$corner" 600 openroad -no_init -exit "$ROOT/flow/sta.tcl"
done

# the deck reads pins on datatype 2; a GDS with them on 16 only gets them copied
step pins 120 python3 - "$RES/6_final.gds" "$WORK/ketref_ctrl_drc.gds" <<'PY'
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cell()
copied = 0
for li in list(ly.layer_indexes()):
    info = ly.get_info(li)
    if info.datatype == 16 and not top.begin_shapes_rec(li).at_end():
        dst = ly.layer(info.layer, 2)
        for c in ly.each_cell():
            c.shapes(dst).insert(c.shapes(li))
        copied += 1
print(f"pins: {copied} layer(s) copied from datatype 16 to 2")
ly.write(sys.argv[2])
PY
# the kit's DRC with its antenna rules, on one thread, without the chip-wide density rules, which the
# chip's own fill meets inside its seal ring (the kit's filler.py fills nothing without one)
# run_drc.py exits 1 when it finds violations: its report, not that code, gives the count
rc=0
timeout 1800 python3 "$KLAYOUT_TECH/tech/drc/run_drc.py" --path="$WORK/ketref_ctrl_drc.gds" --run_dir="$WORK/drc" \
  --topcell=ketref_ctrl --mp=1 --antenna --no_density > "$WORK/drc.log" 2>&1 || rc=$?
[ "$rc" -le 1 ] && grep -q 'Total DRC Run time' "$WORK/drc.log" || fail "the DRC did not finish ($WORK/drc.log)"
report=$WORK/drc/ketref_ctrl_drc_ketref_ctrl_full.lyrdb   # the main, extra and antenna tables merged
[ -s "$report" ] || fail "no DRC report $report"
grep -q '<name>Ant.a</name>' "$report" || fail "the DRC report holds no antenna table"

python3 "$ROOT/flow/figures.py" --sta "$WORK/sta_slow.log" "$WORK/sta_fast.log" --drc "$report"
