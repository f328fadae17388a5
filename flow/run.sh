#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
mkdir -p "$work"
work=$(cd "$work" && pwd)

# FLOW
# Earlier results are removed, because the flow's make would otherwise keep steps whose settings changed.
rm -rf "$work"/{logs,objects,reports,results}/ihp-sg13g2/rxctl
start=$(date +%s)
# The flow's make runs on its own: under an outer make -j its steps race on the jobserver and stop.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" QUIRNEL_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log"; echo "flow failed, log in $work/flow.log" >&2; exit 1; }
echo "flow time: $(( $(date +%s) - start )) s"

# SLACK AT EACH CORNER
results=$work/results/ihp-sg13g2/rxctl/base
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RXCTL_RESULTS=$results RXCTL_LIB=$lib RXCTL_CORNER=$corner RXCTL_SDC="$root/flow/rxctl.sdc" \
    sta -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log"; echo "OpenSTA failed at $corner" >&2; exit 1; }
done

python3 -m quirnel.flow "$work"
