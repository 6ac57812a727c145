#!/usr/bin/env bash
# Whole sign-off run on each configuration
set -uo pipefail

mkdir -p build
status=0
for config in "$@"; do
  echo "signoff: run $config"
  start=$(date +%s)
  signoff run "$config" | tee "build/$(basename "$config" .toml).signoff.log"
  code=${PIPESTATUS[0]}
  verdict=$(tail -n 1 "build/$(basename "$config" .toml).signoff.log")
  echo "signoff: $config took $(( $(date +%s) - start )) s, exit $code, $verdict"
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$code" -eq 0 ] || status=1 ;;
    *) status=1 ;;
  esac
done

# print the open items
echo "signoff: pending items (signoff/pending)"
if [ -s signoff/pending ]; then
  cat signoff/pending
else
  echo "none"
fi
exit $status
