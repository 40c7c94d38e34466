#!/usr/bin/env bash
# Usage: flow/rules_expected.sh CELL — prints "VERDICT RULES" expected for CELL (tests/cases/rules/expected.tsv).
set -u
while IFS=$'\t' read -r glob verdict rules why; do
  case "$glob" in \#*|"") continue;; esac
  # shellcheck disable=SC2254
  case "$1" in $glob) echo "$verdict $rules"; exit 0;; esac
done < "$(dirname "$0")/../tests/cases/rules/expected.tsv"
echo "UNLISTED -"
