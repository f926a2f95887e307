#!/usr/bin/env bash
# unit tests, directed RTL tests, then signoff run on every configuration given
set -u
passed=0
failed=0

step() {
  local name=$1
  shift
  echo "== $name"
  if "$@"; then
    passed=$((passed + 1))
    echo "== $name: passed"
  else
    failed=$((failed + 1))
    echo "== $name: FAILED"
  fi
}

step unit-test make --no-print-directory unit-test
step rtl-test make --no-print-directory rtl-test
for config in "$@"; do
  step "signoff run $config" signoff run "$config" -j "${SIGNOFF_JOBS:-$(nproc)}"
done

echo "== signoff/pending"
cat signoff/pending
echo "$passed passed, $failed failed"
test "$failed" -eq 0
