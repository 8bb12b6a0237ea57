#!/bin/sh
# Yosys read of the logic: every file of rtl/files.f must elaborate under dq_ctrl.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root" || exit 2
[ -s rtl/files.f ] || { echo "lint: rtl/files.f missing or empty" >&2; exit 2; }
files=$(grep -v '^[[:space:]]*$' rtl/files.f | tr '\n' ' ') || { echo "lint: rtl/files.f missing or empty" >&2; exit 2; }
for name in $files; do
  [ -f "$name" ] || { echo "lint: $name listed but missing" >&2; exit 2; }
done
log=$(mktemp)
TMPDIR=/tmp yosys -p "read_slang $files --top dq_ctrl; hierarchy -top dq_ctrl; proc; opt; stat" >"$log" 2>&1
status=$?
if [ $status -ne 0 ] || ! grep -q "Build succeeded: 0 errors" "$log"; then
  grep -i -A4 "error" "$log" >&2
  rm -f "$log"
  echo "lint: yosys failed" >&2
  exit 2
fi
warnings=$(grep -c -i "warning" "$log")
slang=$(sed -n 's/.*Build succeeded: 0 errors, \([0-9]*\) warnings.*/\1/p' "$log")
grep -i "warning" "$log" | grep -v "Build succeeded"
cells=$(sed -n '/=== dq_ctrl ===/,$p' "$log" | sed -n 's/^ *\([0-9][0-9]*\) cells$/\1/p' | head -n 1)
rm -f "$log"
echo "slang_warnings = $slang"
echo "yosys_warnings = $((warnings - 1))"
echo "cells = ${cells:-unknown}"
