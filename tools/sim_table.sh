#!/bin/sh
# Benches through `signoff sim`, gathered into one table of their rows: sim_table.sh OUT CONFIG TITLE RUN...
# A RUN is BENCH, BENCH:CORNER or BENCH:CORNER:SAMPLES, and SIM_OPTIONS is passed to every sim.
# A missed row is kept in the table and fails the script once every run is done.
set -u
out=$1
config=$2
title=$3
shift 3
name=$(basename "$config" .toml)
mkdir -p "$out"
rm -f "$out"/*.csv
missed=""

for run in "$@"; do
  bench=$(echo "$run" | cut -d: -f1)
  corner=$(echo "$run:" | cut -d: -f2)
  samples=$(echo "$run::" | cut -d: -f3)
  tag=$(echo "$run" | tr : .)
  options="${SIM_OPTIONS:-}"
  [ -n "$corner" ] && options="$options --corner $corner"
  [ -n "$samples" ] && options="$options --samples $samples"
  signoff sim "$config" "$bench" $options > "$out/$tag.log" 2>&1 || missed="$missed $tag"
  cp "build/signoff/$name.sim.$bench/spec/values.csv" "$out/$tag.csv" || exit 1
done

python3 tools/corner_table.py "$out"/*.csv --title "$title" > "$out/table.md" || exit 1
cat "$out/table.md"
if [ -n "$missed" ]; then
  echo "sim_table: rows missed in$missed (see the logs in $out)"
  exit 1
fi
