#!/bin/sh
# selftest_cosim.sh BODY.sp: the self-test controller (Icarus, through
# ngspice's d_cosim) against the transistor injector and a behavioural
# receiver, at the corner that signoff sets.
#
# signoff runs it as a command bench (cell = "aitrx_inj"): it starts in the
# project root ($ROOT) with SIGNOFF_DIR, SIGNOFF_HEADER (models, .temp,
# .param vdd) and SIGNOFF_NETLIST (the cells) set. It
#   1. compiles rtl/aitrx_selftest.sv to $SIGNOFF_DIR/aitrx_selftest.vvp
#      (built here each run: benches share no results);
#   2. writes $SIGNOFF_DIR/run.sp = title, netlist, BODY.sp, header, with
#      @VVP@ replaced by the .vvp's name (relative: ngspice lowercases a
#      model's string parameters, so an absolute path with capitals is not
#      found) and @ROOT@ by the project's;
#   3. runs ngspice there, with a .spiceinit that loads the kit's OSDI models;
#   4. prints the "name = number" lines of the run, and fails (exit 1) if the
#      simulation did or the figures are missing.
set -eu
body=${1:?usage: selftest_cosim.sh BODY.sp}
root=$(pwd)
dir=${SIGNOFF_DIR:?run me from signoff (SIGNOFF_DIR unset)}
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

iverilog -g2012 -o "$dir/aitrx_selftest.vvp" "$root/rtl/aitrx_selftest.sv"

# the header comes after the body's own .param defaults, so that the corner's
# and a row's parameters (the last .param wins) override them
{
  echo "* selftest cosim: $(basename "$body") at ${SIGNOFF_CORNER:-?}"
  echo ".include $SIGNOFF_NETLIST"
  sed -e "s#@VVP@#aitrx_selftest.vvp#" -e "s#@ROOT@#$root#g" -e '/^\.end *$/d' "$root/$body"
  echo ".include $SIGNOFF_HEADER"
  echo ".end"
} > "$dir/run.sp"

{
  echo "set num_threads=1"
  for m in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $osdi/$m.osdi"; done
} > "$dir/.spiceinit"

cd "$dir"
status=0
ngspice -b run.sp > ngspice.log 2>&1 || status=$?
grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' ngspice.log || true
if [ "$status" -ne 0 ] || ! grep -q '^code_fall = ' ngspice.log; then
  echo "selftest_cosim: ngspice failed (status $status), see $dir/ngspice.log" >&2
  tail -20 ngspice.log >&2
  exit 1
fi
