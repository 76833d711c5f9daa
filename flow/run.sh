#!/usr/bin/env bash
# Stock ASAP7 OpenROAD flow on the lane logic: flow/run.sh OUT [synth|floorplan|place|cts|route|finish]
set -euo pipefail

usage() { echo "usage: flow/run.sh OUT [synth|floorplan|place|cts|route|finish]" >&2; exit 2; }
[ $# -ge 1 ] && [ $# -le 2 ] || usage

stages=(synth floorplan place cts route finish)
last=${2:-finish}
case " ${stages[*]} " in *" $last "*) ;; *) usage ;; esac

here=$(cd "$(dirname "$0")" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
mkdir -p "$1"
out=$(cd "$1" && pwd)
times="$out/stage_times.txt"

# each stage on its own, so that its time is recorded
printf 'stage wall_s cpu_s\n' > "$times"
for stage in "${stages[@]}"; do
    echo "flow: $stage"
    /usr/bin/time -f "$stage %e %U %S" -o "$out/.stage_time" \
        make -C "$flow_home" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" "$stage"
    awk '{ printf "%s %s %.2f\n", $1, $2, $3 + $4 }' "$out/.stage_time" >> "$times"
    [ "$stage" = "$last" ] && break
done
rm -f "$out/.stage_time"

if [ "$last" = finish ]; then
    "$PYTHON_EXE" "$here/layout_png.py" "$out/results/asap7/lane_logic/base/6_final.gds" "$out/layout.png"
fi
cat "$times"
