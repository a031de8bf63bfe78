#!/bin/sh
# tcltest.sh FILE LOG -- run one tcltest file; one PASS/FAIL line.
# tcltest exits 0 even when tests fail, so the summary line is read instead.
f=$1; log=$2
tclsh "$f" >"$log" 2>&1
sum=$(grep -E 'Total[[:space:]]+[0-9]+' "$log" | tail -1)
total=$(echo "$sum" | awk '{print $3}'); failed=$(echo "$sum" | awk '{print $9}')
if [ -n "$total" ] && [ "$total" -gt 0 ] && [ "$failed" = 0 ]; then
  echo "PASS $(basename "$f"): $total tests"
else
  cat "$log"; echo "FAIL $(basename "$f"): ${sum:-no summary}"; exit 1
fi
