#!/bin/bash
# The rule script's tests: each case's exit code and verdict against expected.txt.
set -u
here=$(dirname "$0")
cases=${1:-build/rules-cases}
python=${PYTHON_EXE:-python3}
"$python" "$here/make_cases.py" "$cases" || { echo "rule tests: the cases were not written"; exit 1; }
passed=0 failed=0
while read -r name code text; do
  case "$name" in ''|'#'*) continue;; esac
  out=$("$python" layout/rules.py "$cases/$name.gds" 2>&1)
  got=$?
  if [ "$got" = "$code" ] && grep -qF -- "$text" <<< "$out"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
    echo "rule test $name: exit $got (wanted $code), wanted '$text' in:"
    sed 's/^/    /' <<< "$out"
  fi
done < "$here/expected.txt"
echo "rule tests: $passed passed, $failed failed"
[ "$failed" = 0 ]
