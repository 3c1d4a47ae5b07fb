#!/bin/sh
# sopwise count inputs study
set -eu

# paths
root=$(cd "$(dirname "$0")/.." && pwd)
run_dir="$root/build/studies/count_inputs"
: "${PDK_ROOT:?PDK_ROOT must name the PDK root}"
netlist="$root/build/netlists/sopwise_cell.spice"
test -f "$netlist" || { echo "missing $netlist, netlist the cell first" >&2; exit 1; }
mkdir -p "$run_dir"

# fill in the PDK root
sed "s|<PDK_ROOT>|$PDK_ROOT|" "$root/benches/study_count_inputs.spice" > "$run_dir/run.spice"

# Run from the project root, where the deck's include path starts.
echo "running 16 cases in $run_dir"
cd "$root"
OMP_NUM_THREADS=1 ngspice -b "$run_dir/run.spice" > "$run_dir/run.log" 2>&1 ||
    { echo "ngspice failed, see $run_dir/run.log" >&2; exit 1; }
grep '^CASE' "$run_dir/run.log" | tee "$run_dir/cases.txt"

# Fail unless all 16 cases printed ten figures each.
complete=$(awk 'NF == 11' "$run_dir/cases.txt" | wc -l)
test "$complete" -eq 16 || { echo "only $complete of 16 cases complete" >&2; exit 1; }
echo "16 cases written to $run_dir/cases.txt"
