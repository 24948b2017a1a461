#!/usr/bin/env bash
# The doubler's what-if runs at ss on an extraction of pump2. The figures in doc/extracted_study.md came from
# attempt 1's extraction there (the redraw with the doubler of 09efe36).
#
#   bash doc/runs/doubler/run.sh build/extracted/pump2.spice
#
# Each variant is a copy of the extraction with the doubler resized by resize.py, run at ss for 40 us by
# doc/runs/clock_nodes/run.sh (ideal 0.45 V at VIN, no well junctions). Eight runs at a time.
set -euo pipefail
extraction=$(realpath "$1")
root=$(cd "$(dirname "$0")/../../.." && pwd)
out="$root/build/doubler"
mkdir -p "$out"
variants=("as_drawn:" "cvb23:cvb=23" "cd33:cd=33" "sw2:sw=2" "drv1.5:drv=1.5" "drv2:drv=2" "drv3:drv=3"
          "drv2_sw2:drv=2 sw=2" "drv2_cd33:drv=2 cd=33" "drv2_cd33_sw1.5:drv=2 cd=33 sw=1.5" "drv3_sw1.5:drv=3 sw=1.5"
          "all:cvb=23 cd=33 sw=2 drv=1.5")
for variant in "${variants[@]}"; do
    name=${variant%%:*}
    mkdir -p "$out/$name"
    python3 "$root/doc/runs/doubler/resize.py" "$extraction" "$out/$name/pump2.spice" ${variant#*:}
done
printf '%s\n' "${variants[@]%%:*}" | xargs -P 8 -I{} sh -c "bash '$root/doc/runs/clock_nodes/run.sh' '$out/{}/pump2.spice' ss > '$out/{}.txt' 2>&1"
for variant in "${variants[@]}"; do
    name=${variant%%:*}
    echo "== $name (${variant#*:})"
    cat "$out/$name.txt"
done
