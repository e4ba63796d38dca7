#!/usr/bin/env bash
# kosa_count through the stock flow
set -euo pipefail

# With --row measured figures exit 0, because signoff takes a non-zero exit
# for a run that gave no value, and the rows must judge them.
row=0
if [ "${1:-}" = --row ]; then
  row=1
fi

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
platform_dir=$flow_home/platforms/ihp-sg13g2
export KOSA_ROOT=$root

# check the tools and the flow
for tool in yosys openroad klayout make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
python=${PYTHON_EXE:-python3}
"$python" -c 'import klayout.db' 2>/dev/null || { echo "flow: $python has no klayout module" >&2; exit 1; }
test -f "$flow_home/Makefile" || { echo "flow: no stock flow in $flow_home" >&2; exit 1; }
test -d "$platform_dir" || { echo "flow: the ihp-sg13g2 platform is missing" >&2; exit 1; }

# start from an empty build folder
rm -rf "$work"
mkdir -p "$work"
flow=(make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}")
results=$work/results/ihp-sg13g2/kosa_count/base
reports=$work/reports/ihp-sg13g2/kosa_count/base
logs=$work/logs/ihp-sg13g2/kosa_count/base

# run the flow to the routed layout
for target in synth floorplan place cts route finish; do
  echo "flow: $target"
  if ! "${flow[@]}" "$target" >"$work/$target.log" 2>&1; then
    tail -20 "$work/$target.log" >&2
    echo "flow: $target failed, see $work/$target.log" >&2
    exit 1
  fi
done

# fill the final layout
echo "flow: fill"
gds=$results/6_final.gds
"$python" "$root/flow/fill.py" "$gds" "$work/6_filled.gds" >"$work/fill.log" 2>&1 \
  || { tail -20 "$work/fill.log" >&2; echo "flow: fill failed, see $work/fill.log" >&2; exit 1; }
sed 's/^/  /' "$work/fill.log"
mv "$work/6_filled.gds" "$gds"
filled=$(cksum <"$gds")

# check the filled layout with the kit's deck
# The drc target would merge the GDS again over the fill, so make takes the
# final GDS as it is (-o).
echo "flow: drc"
if ! "${flow[@]}" -o "$gds" drc >"$work/drc.log" 2>&1; then
  tail -20 "$work/drc.log" >&2
  echo "flow: drc failed, see $work/drc.log" >&2
  exit 1
fi
[ "$(cksum <"$gds")" = "$filled" ] || { echo "flow: the drc target replaced the filled GDS" >&2; exit 1; }

# check the filler shapes with the kit's full deck
# The flow's deck has the density rules but no rule on the filler shapes
# themselves, so the full deck's filler rules are counted as well.
echo "flow: filler rules"
klayout -zz -rd in_gds="$gds" -rd report_file="$work/filler_drc.lyrdb" \
  -r "$platform_dir/drc/sg13g2_maximal.lydrc" >"$work/filler_drc.log" 2>&1 \
  || { tail -20 "$work/filler_drc.log" >&2; echo "flow: the full deck failed" >&2; exit 1; }
filler=$(awk -F': ' '
  FNR == NR { if ($2 ~ /^[0-9]+$/) minimal[$1] = 1; next }
  $1 ~ /Fil\./ && $2 ~ /^[0-9]+$/ && !($1 in minimal) { rules++; count += $2 }
  END { if (rules > 0) print count }' "$logs/6_drc.log" "$work/filler_drc.log")

# report the synthesised size
cells=$(awk '$NF == "cells" { print $1 }' "$reports/synth_stat.txt" | tail -1)
echo "flow: $cells cells after synthesis"

# time the routed layout at each corner in its own session
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  test -s "$file" || { echo "flow: $file is missing" >&2; exit 1; }
done
setup=
hold=
electrical=0
for corner in slow fast; do
  echo "flow: timing the routed layout at the $corner corner"
  if [ "$corner" = slow ]; then
    liberty=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  else
    liberty=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
  fi
  log=$work/timing_$corner.log
  RESULTS="$results" SDC="$root/flow/kosa_count.sdc" LIBERTY="$liberty" CHECK_REPORT="$work/check_$corner.rpt" \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" >"$log" 2>&1 \
    || { tail -20 "$log" >&2; echo "flow: timing at the $corner corner failed" >&2; exit 1; }

  corner_setup=$(sed -n 's/^setup_slack_ns = //p' "$log")
  corner_hold=$(sed -n 's/^hold_slack_ns = //p' "$log")
  corner_electrical=$(sed -n 's/^electrical_violations = //p' "$log")
  unconstrained=$(sed -n 's/^setup_warnings = //p' "$log")
  for value in "$corner_setup" "$corner_hold" "$corner_electrical" "$unconstrained"; do
    [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "flow: a figure of the $corner corner could not be read" >&2; exit 1; }
  done
  if [ "$unconstrained" -ne 0 ]; then
    sed 's/^/  /' "$work/check_$corner.rpt" >&2
    echo "flow: the constraints leave $unconstrained items unchecked at the $corner corner" >&2
    exit 1
  fi
  echo "flow: $corner corner, setup slack $corner_setup ns, hold slack $corner_hold ns, $corner_electrical slew, load or fanout violations"

  setup=$(awk -v a="${setup:-$corner_setup}" -v b="$corner_setup" 'BEGIN { print (b < a) ? b : a }')
  hold=$(awk -v a="${hold:-$corner_hold}" -v b="$corner_hold" 'BEGIN { print (b < a) ? b : a }')
  electrical=$((electrical + corner_electrical))
done

# count routing and DRC violations
route=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -1 | grep -o '[0-9]*$' || true)
drc=$(cat "$reports/6_drc_count.rpt" 2>/dev/null || true)
echo "flow: $route routing violations, $drc DRC violations, $filler filler rule violations"

for value in "$route" "$drc" "$filler"; do
  [[ "$value" =~ ^[0-9]+$ ]] || { echo "flow: the violation counts could not be read" >&2; exit 1; }
done

violations=$((route + drc + filler))
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
if [ "$row" -eq 0 ] && { [ "$violations" -ne 0 ] || awk "BEGIN { exit !($setup < 0 || $hold < 0) }"; }; then
  exit 1
fi
