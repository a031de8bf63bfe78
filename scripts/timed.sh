#!/bin/sh
# timed.sh RESULT [VAR=value...] CMD ARG... -- run one check with its output
# to RESULT (through RESULT.tmp, so that a half-written result never stands)
# and its wall time in seconds to RESULT.sec; prints RESULT's last line.
# The check's verdict is its last line (PASS/FAIL ...), not the exit code.
r=$1; shift
s=$(date +%s.%N)
env "$@" > "$r.tmp" 2>&1
e=$(date +%s.%N)
mv "$r.tmp" "$r"
echo "$s $e" | awk '{printf "%.1f\n", $2 - $1}' > "$r.sec"
tail -1 "$r"
