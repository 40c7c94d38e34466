#!/usr/bin/env bash
# Usage: flow/orfs/sta_gate.sh SUMMARY.tsv [SUMMARY.tsv ...]  — the STA gate of one block at one corner, on
# the line flow/orfs/sta.tcl writes (top corner stated setup hold min_period fmax slew_viol cap_viol
# fanout_viol mpw_viol); with several summaries (one analysis per mode of a block with modes, block.<name>.modes) it
# passes only when every one of them passes, and names each that fails.
# Passes when setup and hold slack at the stated period are at least the spec's limits (limit.setup_slack_ns,
# limit.hold_slack_ns of spec/evalflop.toml) as OpenSTA computed them (unrounded: with a limit of 0,
# -0.0004 ns fails) and there is no max slew, max capacitance, max fanout or minimum pulse width violation
# (zero allowed).
# Prints each reason it fails; a missing, short or non-numeric line fails too, and so does a spec it cannot read.
set -u
[ $# -ge 1 ] || { echo "sta gate: no summary given"; exit 1; }
spec="$(dirname "$0")/../spec.py"
setup_lim=$(python3 "$spec" get limit.setup_slack_ns) && hold_lim=$(python3 "$spec" get limit.hold_slack_ns) \
  || { echo "sta gate: cannot read the slack limits from the spec"; exit 1; }
bad=0
for f in "$@"; do
  if [ ! -s "$f" ]; then echo "sta gate: no summary $f (STA did not finish)"; bad=1; continue; fi
  awk -F'\t' -v f="$f" -v setup_lim="$setup_lim" -v hold_lim="$hold_lim" '
    function num(x) { return x ~ /^-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
    BEGIN {
      if (!num(setup_lim) || !num(hold_lim)) { print "sta gate: slack limits (" setup_lim ", " hold_lim ") are not numbers"; bad = 1; exit }
    }
    NR == 1 {
      if (NF < 11) { print "sta gate: " f ": " NF " fields, expected 11"; bad = 1; exit }
      for (i = 3; i <= 11; i++) if (!num($i)) { print "sta gate: " f ": field " i " (" $i ") is not a number"; bad = 1; exit }
      if ($4 + 0 < setup_lim + 0) { print "sta gate: " $1 " " $2 " (" f "): setup slack " $4 " ns < limit " setup_lim " ns"; bad = 1 }
      if ($5 + 0 < hold_lim + 0) { print "sta gate: " $1 " " $2 " (" f "): hold slack " $5 " ns < limit " hold_lim " ns"; bad = 1 }
      if ($8 + 0 != 0) { print "sta gate: " $1 " " $2 " (" f "): " $8 " max slew violation(s)"; bad = 1 }
      if ($9 + 0 != 0) { print "sta gate: " $1 " " $2 " (" f "): " $9 " max capacitance violation(s)"; bad = 1 }
      if ($10 + 0 != 0) { print "sta gate: " $1 " " $2 " (" f "): " $10 " max fanout violation(s)"; bad = 1 }
      if ($11 + 0 != 0) { print "sta gate: " $1 " " $2 " (" f "): " $11 " minimum pulse width violation(s)"; bad = 1 }
      seen = 1
    }
    END { if (!seen && !bad) { print "sta gate: " f ": empty"; bad = 1 } exit bad }' "$f" || bad=1
done
exit $bad
