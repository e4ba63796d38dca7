#!/usr/bin/env bash
# Counter logic benches in Icarus
set -euo pipefail

bench=${1:-}
case "$bench" in
  logic) testbench=kosa_count_tb ;;
  logic_reset) testbench=kosa_count_reset_tb ;;
  *) echo "usage: tests/logic/run.sh logic|logic_reset [--row]" >&2; exit 2 ;;
esac

# With --row a measured count of failures exits 0, because signoff takes a
# non-zero exit for a run that gave no value, and the row must judge it.
row=0
if [ "${2:-}" = --row ]; then
  row=1
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic/$bench}
platform=${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2
liberty=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cell_models=$platform/verilog/sg13g2_stdcell.v
mkdir -p "$work"

# check the tools and the kit's views
for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { echo "$bench: $tool is not installed" >&2; exit 1; }
done
for file in "$liberty" "$cell_models"; do
  test -s "$file" || { echo "$bench: $file is missing" >&2; exit 1; }
done

# synthesise the gate view
echo "$bench: synthesising kosa_count for the gate view"
yosys -q -l "$work/synth.log" -p "
  read_slang $root/rtl/kosa_count.sv
  synth -top kosa_count -flatten
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  opt_clean
  write_verilog -noattr $work/kosa_count_gates.v
" || { echo "$bench: synthesis failed, see $work/synth.log" >&2; exit 1; }

# run the testbench on each view
if [ "$bench" = logic ]; then
  figure=failures
else
  figure=unknown_outputs
fi
total=0
for view in rtl gates; do
  if [ "$view" = rtl ]; then
    sources=("$root/rtl/kosa_count.sv")
  else
    sources=("$work/kosa_count_gates.v" "$cell_models")
  fi

  echo "$bench: compiling the $view view"
  # The kit's cell models use conditional edge paths that Icarus does not
  # support; it warns and runs them with zero delay, which is what is wanted.
  if ! iverilog -g2012 -o "$work/$view.vvp" "${sources[@]}" "$root/tests/logic/$testbench.sv" \
      >"$work/$view.compile.log" 2>&1; then
    grep -v 'sorry: ifnone' "$work/$view.compile.log" >&2 || true
    echo "$bench: compile of the $view view failed" >&2
    exit 1
  fi

  echo "$bench: simulating the $view view"
  status=0
  vvp -n "$work/$view.vvp" >"$work/$view.log" 2>&1 || status=$?
  grep -v "^$figure = " "$work/$view.log" | sed "s/^/  /"
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$work/$view.log" | tail -1)
  if [ -z "$value" ]; then
    echo "$bench: the $view view printed no $figure (exit $status)" >&2
    exit 1
  fi
  if [ "$status" -ne 0 ] && [ "$value" -eq 0 ]; then
    echo "$bench: the $view view exited with $status" >&2
    exit 1
  fi
  echo "$bench: $view view, $figure $value"
  total=$((total + value))
done

echo "$figure = $total"
if [ "$total" -ne 0 ] && [ "$row" -eq 0 ]; then
  exit 1
fi
