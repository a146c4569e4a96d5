#!/usr/bin/env bash
# One paired run on one core: `kumbiasizer tables` cold and then cached, and bare ngspice on the
# same sweep decks. Usage: scripts/table_time.sh CORE [CORNER ...], from the project's root after
# `cargo build --release`; all 15 corners when none is named.
set -euo pipefail
core=${1:?usage: scripts/table_time.sh CORE [CORNER ...]}
shift
corners=()
for corner in "$@"; do
  corners+=(--corner "$corner")
done
tool=${TOOL:-target/release/kumbiasizer}
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
TIMEFORMAT=%R

cold=$( { time taskset -c "$core" "$tool" tables "${corners[@]}" --out "$work/tables" >/dev/null; } 2>&1 )
cached=$( { time taskset -c "$core" "$tool" tables "${corners[@]}" --out "$work/tables" >/dev/null; } 2>&1 )

"$tool" tables "${corners[@]}" --decks "$work/decks"
bare=$( { time for deck in "$work"/decks/*/; do
  (cd "$deck" && taskset -c "$core" ngspice -b deck.sp >/dev/null 2>&1)
done; } 2>&1 )

tables=$(find "$work/tables" -name '*.txt' | wc -l)
bytes=$(du -sb "$work/tables" | cut -f1)
awk -v cold="$cold" -v cached="$cached" -v bare="$bare" -v tables="$tables" -v bytes="$bytes" -v core="$core" 'BEGIN {
  if (bare <= 0 || tables == 0) {
    print "table_time: no decks ran" > "/dev/stderr"
    exit 1
  }
  printf "core %s: cold %.2f s, cached %.2f s, bare ngspice %.2f s, cold/bare %.3f; %d tables, %.1f MB\n",
    core, cold, cached, bare, cold / bare, tables, bytes / 1e6
}'
