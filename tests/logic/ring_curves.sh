#!/bin/sh
# usage: ring_curves.sh BINARY WORK_DIR; a good curve file must run and pass, every bad one must stop the run
set -e
binary="$1"
work="$2"
mkdir -p "$work"

awk 'BEGIN { for (b = 0; b < 64; b++) printf "%d %.6e %.6e %.6e\n", b, 1.0e9 + 1.0e7 * b, 5.0e8, -2.0e8 }' > "$work/good.txt"
head -n 63 "$work/good.txt" > "$work/short.txt"
sed '10s/.*/9 1.09e9 5.0e8/' "$work/good.txt" > "$work/garbled.txt"
sed '10s/.*/9 1.09e9 5.0e8 -2.0e8 extra/' "$work/good.txt" > "$work/trailing.txt"
sed '10s/^9 /8 /' "$work/good.txt" > "$work/repeated.txt"
{ cat "$work/good.txt"; echo; } > "$work/blank_end.txt"

"$binary" +ring_curves="$work/good.txt"
"$binary" +ring_curves="$work/blank_end.txt" > /dev/null

misses=0
for bad in missing short garbled trailing repeated; do
  if "$binary" +ring_curves="$work/$bad.txt" > "$work/$bad.log" 2>&1; then
    echo "miss: a $bad curve file ran"
    misses=$((misses + 1))
  elif grep -q "ring curves:" "$work/$bad.log"; then
    echo "pass: a $bad curve file stops the run ($(grep -o 'ring curves:.*' "$work/$bad.log" | head -n 1))"
  else
    echo "miss: a $bad curve file stopped the run without naming the curves"
    misses=$((misses + 1))
  fi
done
test "$misses" -eq 0
