#!/usr/bin/env bash
# Usage: flow/release.sh [--dry-run] VERSION [OPEN_TSV]  — `make release`: tags the checkout vVERSION only
# when the list of figures not yet met (default reports/open.tsv) holds no row, the work tree is clean and
# the last `make test` in this tree passed (build/results: every expected result present and passing).
# --dry-run checks the same and says what it would tag.
set -u
dry=0; [ "${1:-}" = --dry-run ] && { dry=1; shift; }
v=${1:-}; open=${2:-reports/open.tsv}
[ -n "$v" ] || { echo "make release: give VERSION=x.y.z" >&2; exit 2; }
n=$(bash flow/open.sh count "$open") || { echo "make release: $open is malformed: no release" >&2; exit 2; }
if [ "$n" -gt 0 ]; then
  echo "make release: refused: $open holds $n figure(s) not yet met; no release is cut while it holds a row:" >&2
  bash flow/open.sh print "$open" >&2
  exit 1
fi
[ -z "$(git status --porcelain)" ] || { echo "make release: refused: the work tree has uncommitted changes" >&2; exit 1; }
bash flow/results.sh > /dev/null 2>&1 || { echo "make release: refused: the last make test in this tree did not pass (flow/results.sh)" >&2; exit 1; }
if [ $dry = 1 ]; then echo "make release: would tag v$v at $(git rev-parse --short HEAD)"; exit 0; fi
git tag -a "v$v" -m "evalflop $v" && echo "tagged v$v"
