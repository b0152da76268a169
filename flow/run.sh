#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   duty counter through ORFS, then its flow figures
# ----------------------------------------------------------------------------
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || { echo "run.sh: no run folder: pass one or set SIGNOFF_DIR" >&2; exit 1; }
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?run.sh: PDK_ROOT is not set}"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# CI runs the flow beside circuit simulations, so it takes two cores at most.
# signoff grants a command bench one core and says so in OMP_NUM_THREADS.
cores=$(nproc)
[ "$cores" -le 2 ] || cores=2
[ "${OMP_NUM_THREADS:-}" != 1 ] || cores=1

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
export TMPDIR=/tmp

flow_make() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$orfs" NUM_CORES="$cores" "$@" >> "$work/flow.log" 2>&1 \
    || { tail -40 "$work/flow.log" >&2; echo "run.sh: make $* failed, see $work/flow.log" >&2; exit 1; }
}

: > "$work/flow.log"
flow_make finish
flow_make drc

results=$orfs/results/sky130hd/duty_counter/base
reports=$orfs/reports/sky130hd/duty_counter/base

# ----------------------------------------------------------------------------
# Timing at each corner alone
# ----------------------------------------------------------------------------

for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
  FLOW_LIB=$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib \
    openroad -no_init -threads 1 -exit flow/timing.tcl > "$work/timing_$name.log" 2>&1 \
    || { tail -20 "$work/timing_$name.log" >&2; echo "run.sh: timing at $name failed" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 -m odedrive.flow_figures \
  --slow "$work/timing_slow.log" --fast "$work/timing_fast.log" \
  --route-drc "$reports/5_route_drc.rpt" --klayout-drc "$reports/6_drc.lyrdb"
