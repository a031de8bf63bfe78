#!/bin/sh
# check.sh LOG LIB... -- OpenSTA reads every Liberty file without a warning.
# One PASS/FAIL line.
log=$1; shift
UT_LIBS="$*" sta -no_init -no_splash -exit "$(dirname "$0")/read_libs.tcl" > "$log" 2>&1
rc=$?
if [ $rc -ne 0 ] || grep -Eqi 'warning|error' "$log" || [ "$(grep -c '^read ' "$log")" -ne $# ]; then
  cat "$log"; echo "FAIL sta: OpenSTA did not read $# Liberty files cleanly"; exit 1
fi
echo "PASS sta: OpenSTA read $# Liberty files without warnings ($(grep '^read ' "$log" | tr '\n' ';'))"
