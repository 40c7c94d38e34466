#!/usr/bin/env bash
# Usage: flow/orfs/sta_gate_cases.sh OUTDIR  — the STA gate (flow/orfs/sta.tcl + flow/orfs/sta_gate.sh, as
# design-sta-<block> runs them) on a small block of kit cells (tests/cases/sta/tiny.v, tiny.sdc) at the
# typical corner, in cases just inside and just past each limit. One result per case, `sta-gate <case>`:
#   clean                     as written: passes
#   setup-minus-0p4ps         a setup clock uncertainty that leaves -0.0004 ns of setup slack: fails
#   setup-plus-0p4ps          ... +0.0004 ns: passes
#   hold-minus-0p4ps          a hold uncertainty that leaves -0.0004 ns of hold slack: fails
#   hold-plus-0p4ps           ... +0.0004 ns: passes
#   max-slew                  set_max_transition below every slew of the block: fails
#   max-capacitance           set_max_capacitance below every net's load: fails
#   max-fanout                set_max_fanout below the fanout of one: fails
#   min-pulse-width-minus-0p4ps  a minimum pulse width on the flops' clock pins 0.0004 ns above the clock's
#                             half period (their high and low times): fails
#   min-pulse-width-plus-0p4ps   ... 0.0004 ns below it: passes
#   no-summary                STA crashed before writing its summary: fails
# A block with modes (block.<name>.modes) is gated on one summary per mode (its analyses at one corner), which
# must all pass; on the summaries above:
#   modes-all-pass            clean and setup-plus-0p4ps: passes
#   modes-second-fails        clean, then setup-minus-0p4ps: fails
#   modes-first-fails         setup-minus-0p4ps, then clean: fails
#   modes-one-missing         clean and a summary STA never wrote: fails
# Each case records pass when the gate's verdict is the one expected and the summary OpenSTA wrote shows
# what the case is about (the slack it aims at within 1e-6 ns, a violation count above zero).
set -u
out=$1
mkdir -p "$out"
# the typical corner of spec/evalflop.toml and the kit Liberty of its name
corner=tt
liberty=$(python3 flow/spec.py get corner.$corner.liberty) || exit 1
kitlib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$liberty.lib
sta_run() {  # name, extra SDC lines: writes $out/name.tsv and $out/name.rpt
  local name=$1 extra=$2
  { cat tests/cases/sta/tiny.sdc; printf '%s\n' "$extra"; } > "$out/$name.sdc"
  rm -f "$out/$name.tsv"
  LIBS=$kitlib NETLIST=tests/cases/sta/tiny.v TOP=tiny SPEF= SDC="$out/$name.sdc" CORNER=$corner OUT="$out/$name.tsv" \
    sta -no_init -exit flow/orfs/sta.tcl > "$out/$name.rpt" 2>&1
}
# expect NAME pass|fail [AWK-CONDITION on the summary line]
expect() {
  local name=$1 want=$2 cond=${3:-} got st=pass
  if flow/orfs/sta_gate.sh "$out/$name.tsv" >> "$out/$name.rpt" 2>&1; then got=pass; else got=fail; fi
  [ "$got" = "$want" ] || { st=fail; echo "sta-gate $name: gate says $got, expected $want" >> "$out/$name.rpt"; }
  if [ -n "$cond" ] && ! awk -F'\t' "function near(x, v) { return x - v < 1e-6 && v - x < 1e-6 } {exit !($cond)}" "$out/$name.tsv" 2>/dev/null; then
    st=fail; echo "sta-gate $name: the summary does not show $cond" >> "$out/$name.rpt"
  fi
  flow/result.sh sta-gate "$name" $st "$out/$name.rpt"
  echo "sta-gate $name: gate $got (expected $want) -> $st"
}
sta_run clean ""
expect clean pass '$8 == 0 && $9 == 0 && $10 == 0 && $11 == 0'
setup=$(cut -f4 "$out/clean.tsv" 2>/dev/null); hold=$(cut -f5 "$out/clean.tsv" 2>/dev/null)
if [ -n "$setup" ] && [ -n "$hold" ]; then
  for d in minus plus; do
    case $d in minus) off=0.0004 want=fail ;; plus) off=-0.0004 want=pass ;; esac
    u=$(awk -v s="$setup" -v o="$off" 'BEGIN {printf "%.12f", s + o}')
    sta_run setup-$d-0p4ps "set_clock_uncertainty -setup $u [get_clocks clk]"
    expect setup-$d-0p4ps $want "near(\$4, -($off))"
    u=$(awk -v s="$hold" -v o="$off" 'BEGIN {printf "%.12f", s + o}')
    sta_run hold-$d-0p4ps "set_clock_uncertainty -hold $u [get_clocks clk]"
    expect hold-$d-0p4ps $want "near(\$5, -($off))"
  done
fi
sta_run max-slew "set_max_transition 0.001 [current_design]"
expect max-slew fail '$8 > 0' 
sta_run max-capacitance "set_max_capacitance 0.00001 [current_design]"
expect max-capacitance fail '$9 > 0' 
sta_run max-fanout "set_max_fanout 0.5 [current_design]"
expect max-fanout fail '$10 > 0' 
# the clock's high and low times at the flops' clock pins (straight from the port, no parasitics): half its period
half=$(awk '$1 == "set" && $2 == "clk_period" {printf "%.12f", $3 / 2}' tests/cases/sta/tiny.sdc)
for d in minus plus; do
  case $d in minus) off=0.0004 want=fail cond='$11 > 0' ;; plus) off=-0.0004 want=pass cond='$11 == 0' ;; esac
  w=$(awk -v h="$half" -v o="$off" 'BEGIN {printf "%.12f", h + o}')
  sta_run min-pulse-width-$d-0p4ps "set_min_pulse_width $w [get_pins {f1/CLK f2/CLK}]"
  expect min-pulse-width-$d-0p4ps $want "$cond"
done
# a crash before the summary: the gate reads a file that is not there
rm -f "$out/no-summary.tsv"; : > "$out/no-summary.rpt"
expect no-summary fail
# expect_modes NAME pass|fail CASE...: the gate on the summaries of those cases together
expect_modes() {
  local name=$1 want=$2 got st=pass; shift 2
  local files=() c
  for c in "$@"; do files+=("$out/$c.tsv"); done
  echo "sta-gate $name: the gate on ${files[*]}" > "$out/$name.rpt"
  if flow/orfs/sta_gate.sh "${files[@]}" >> "$out/$name.rpt" 2>&1; then got=pass; else got=fail; fi
  [ "$got" = "$want" ] || { st=fail; echo "sta-gate $name: gate says $got, expected $want" >> "$out/$name.rpt"; }
  flow/result.sh sta-gate "$name" $st "$out/$name.rpt"
  echo "sta-gate $name: gate $got (expected $want) -> $st"
}
expect_modes modes-all-pass pass clean setup-plus-0p4ps
expect_modes modes-second-fails fail clean setup-minus-0p4ps
expect_modes modes-first-fails fail setup-minus-0p4ps clean
expect_modes modes-one-missing fail clean no-summary
