#!/bin/sh
# aitrx_selftest through the stock ORFS flow on ihp-sg13g2 (flow/config.mk), then
# OpenSTA on the routed design at each Liberty corner. Prints:
#   route_violations = N   detailed routing DRC + antenna nets + the flow's KLayout deck, less density
#   slack_slow_ns = X      worst of setup, hold, recovery and removal, slow Liberty, 5% derate
#   slack_fast_ns = Y      the same at the fast Liberty
# Runs from the project root, in a fresh folder: $SIGNOFF_DIR/orfs, else build/flow.
# The flow's own `make lvs` fails as installed: it is left out.
set -eu

root=$(pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}
work=${work:-$root/build/flow}
cores=3

fail() { echo "flow: $*" >&2; exit 1; }
[ -f "$root/flow/config.mk" ] || fail "run from the project root"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS at $FLOW_HOME"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs() {
  make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores "$@"
}

start=$(date +%s)
orfs >orfs.log 2>&1 || { tail -n 30 orfs.log >&2; fail "ORFS stopped; $work/orfs.log"; }
echo "flow: ORFS took $(( $(date +%s) - start )) s"

res=$work/results/ihp-sg13g2/aitrx_selftest/base
logs=$work/logs/ihp-sg13g2/aitrx_selftest/base
for f in "$res/6_final.odb" "$res/6_final.spef" "$res/6_final.gds" "$logs/5_2_route.json"; do
  [ -s "$f" ] || fail "missing $f"
done

# the flow's DRC deck (what `make drc` runs) on the final GDS, less its global
# density rules: Activ and GatPoly density are filled at chip level, not in a block
klayout -zz -rd in_gds="$res/6_final.gds" -rd report_file="$work/drc.lyrdb" \
  -rd densityRules=false -rd threads=$cores \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" >drc.log 2>&1 \
  || { tail -n 30 drc.log >&2; fail "KLayout DRC stopped; $work/drc.log"; }
[ -s drc.lyrdb ] || fail "no DRC report"

# violations: the router's DRC count and antenna nets (its metrics), the KLayout items
python3 - "$logs/5_2_route.json" drc.lyrdb <<'PY' || exit 1
import json, sys, xml.etree.ElementTree as ET
m = json.load(open(sys.argv[1]))
try:
    drc = int(m["detailedroute__route__drc_errors"])
    ant = int(m["detailedroute__antenna__violating__nets"])
except (KeyError, ValueError) as e:
    sys.exit(f"flow: no routing figure in {sys.argv[1]}: {e}")
items = ET.parse(sys.argv[2]).getroot().find("items")
if items is None:
    sys.exit(f"flow: no items list in {sys.argv[2]}")
kl = len(items.findall("item"))
print(f"flow: {drc} detailed-routing DRC, {ant} antenna nets, {kl} KLayout DRC items")
print(f"route_violations = {drc + ant + kl}")
PY

# slack: the flow's OpenRCX extraction of the routed design (6_final.spef, the
# platform's rcx_patterns.rules) read at both corners; the SDC read as after the tree
cat >sta.tcl <<TCL
define_corners slow fast
foreach lib {$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib} { read_liberty -corner slow \$lib }
foreach lib {$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib} { read_liberty -corner fast \$lib }
read_db $res/6_final.odb
proc spef {} { foreach c {slow fast} { read_spef -corner \$c $res/6_final.spef } }
spef
set ::clock_tree_built 1
source $root/flow/constraint.sdc
spef
with_output_to_variable setup { check_setup -verbose }
if {[string trim \$setup] ne ""} { puts \$setup; puts "flow: check_setup is not clean"; exit 1 }
set n 0
foreach i [[ord::get_db_block] getInsts] { if {[[\$i getMaster] getType] ne "CORE_SPACER"} { incr n } }
set box [[ord::get_db_block] getDieArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts [format "flow: %d cells less fill, die %.2f x %.2f um" \$n [expr {[\$box dx] / double(\$dbu)}] [expr {[\$box dy] / double(\$dbu)}]]
foreach c {slow fast} {
  set s [worst_slack -corner \$c -max]
  set h [worst_slack -corner \$c -min]
  if {![string is double -strict \$s] || ![string is double -strict \$h] || abs(\$s) > 1e6 || abs(\$h) > 1e6} {
    puts "flow: no slack at \$c (setup \$s, hold \$h)"; exit 1
  }
  puts [format "flow: %s setup %.4f ns, hold %.4f ns" \$c \$s \$h]
  puts [format "slack_%s_ns = %.4f" \$c [expr {min(\$s, \$h)}]]
  report_checks -corner \$c -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner \$c -path_delay min -format full_clock_expanded -digits 3
}
TCL
openroad -no_init -no_splash -threads $cores -exit sta.tcl >sta.log 2>&1 || { cat sta.log >&2; fail "OpenSTA stopped"; }
grep -q '^slack_slow_ns = ' sta.log && grep -q '^slack_fast_ns = ' sta.log || { cat sta.log >&2; fail "no slack figure"; }
grep -E '^(flow: |slack_(slow|fast)_ns = )' sta.log
echo "flow: wall time $(( $(date +%s) - start )) s"
