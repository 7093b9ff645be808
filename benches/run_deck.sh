#!/bin/sh
# Run one bench deck at one corner in a fresh folder outside the repository.
# usage: benches/run_deck.sh DECK CORNER [RUN_FOLDER]
set -eu

benches=$(cd "$(dirname "$0")" && pwd)
repository=$(dirname "$benches")
deck=$1
corner=$2
run=$(realpath -m "${3:-$(mktemp -d "${TMPDIR:-/tmp}/bench.XXXXXX")}")

case $run/ in
"$repository"/*) echo "run folder $run is inside the repository" >&2; exit 2 ;;
esac
test -n "${PDK_ROOT:-}" || { echo "PDK_ROOT is not set" >&2; exit 2; }
test -f "$benches/corner_$corner.sp" || { echo "no corner file corner_$corner.sp" >&2; exit 2; }
mkdir -p "$run"

# The kit's .spiceinit finds its models and OSDI files through $PDK, so PDK
# is set here rather than taken from the caller, whose value may name
# another kit.
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"
cp "$benches/$deck" "$benches/acff_1_study.sp" "$run/"
cp "$benches/corner_$corner.sp" "$run/corner.sp"

status=0
(cd "$run" && PDK=ihp-sg13g2 ngspice -b "$deck" > ngspice.log 2>&1) || status=$?
echo "# run folder $run"

# every figure must be a number, and nothing may have failed
number='^[A-Za-z0-9_]+ = -?[0-9.]+([eE][-+]?[0-9]+)?$'
if [ "$status" -ne 0 ]; then
  echo "ngspice exited with $status" >&2
  exit 1
fi
if grep -Eiq '^error|failed!' "$run/ngspice.log"; then
  grep -Ei '^error|failed!' "$run/ngspice.log" >&2
  exit 1
fi
if ! grep -E '^[A-Za-z0-9_]+ = ' "$run/ngspice.log" > "$run/figures.txt"; then
  echo "no figures printed" >&2
  exit 1
fi
if grep -Evq "$number" "$run/figures.txt"; then
  echo "figures that are not numbers:" >&2
  grep -Ev "$number" "$run/figures.txt" >&2
  exit 1
fi
cat "$run/figures.txt"
