#!/bin/sh
# sopwise count inputs study
set -eu

# set the paths
root=$(cd "$(dirname "$0")/.." && pwd)
run_dir="$root/build/studies/count_inputs"
: "${PDK_ROOT:?PDK_ROOT must name the PDK root}"
netlist="$root/build/netlists/sopwise_cell.spice"

# require the cell netlist
test -f "$netlist" || { echo "missing $netlist, netlist the cell first" >&2; exit 1; }
mkdir -p "$run_dir"

# fill in the corner library
corners=$(cd "$root" && python3 -m sopwise.kit corners) || exit 1
test -f "$corners" || { echo "no corner library found through sopwise.kit" >&2; exit 1; }
sed "s|<CORNERS>|$corners|" "$root/benches/study_count_inputs.spice" > "$run_dir/run.spice"

# Run from the project root, where the deck's include path starts.
echo "running 16 cases in $run_dir"
cd "$root"
OMP_NUM_THREADS=1 ngspice -b "$run_dir/run.spice" > "$run_dir/run.log" 2>&1 ||
    { echo "ngspice failed, see $run_dir/run.log" >&2; exit 1; }

# collect the case lines
grep '^CASE' "$run_dir/run.log" | tee "$run_dir/cases.txt"

# check every case is complete
complete=$(awk 'NF == 11' "$run_dir/cases.txt" | wc -l)
test "$complete" -eq 16 || { echo "only $complete of 16 cases complete" >&2; exit 1; }
echo "16 cases written to $run_dir/cases.txt"
