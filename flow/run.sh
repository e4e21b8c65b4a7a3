#!/usr/bin/env bash
# rubato_ctrl through the stock flow at one clock: flow/run.sh NAME PERIOD_NS
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
name=$1
period=$2
work=build/flow/$name

rm -rf "$work"
mkdir -p "$work"
export RUBATO_ROOT=$root
export RUBATO_CLOCK_PERIOD=$period
export ABC_CLOCK_PERIOD_IN_PS=$(python3 -c "print(round($period * 1000))")

# Keep temporary files in the run folder. abc hangs on a long TMPDIR, so it
# is given relative to the run folder.
export TMPDIR=tmp
export XDG_RUNTIME_DIR=$root/$work/runtime

# synthesis to the final database; the flow's lvs target fails as installed
cd "$work"
mkdir -p tmp runtime
chmod 700 runtime
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=. > flow.log 2>&1 || {
  tail -n 30 flow.log >&2
  echo "flow: $name failed, see $work/flow.log" >&2
  exit 1
}

# timing of the routed block at each corner, with the extracted parasitics
openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > timing.log 2>&1 || {
  tail -n 30 timing.log >&2
  echo "flow: timing of $name failed, see $work/timing.log" >&2
  exit 1
}
