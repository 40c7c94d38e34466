#!/usr/bin/env bash
# Usage: flow/cells_table.sh REPORTS_DIR — prints cells.tsv: layout facts joined with DRC and LVS results.
set -u
r=$1
printf 'cell\twidth_sites\twidth_um\tarea_um2\ttransistors\tdrc_errors\tdrc_array_errors\tlvs\n'
tail -n +2 "$r/cells-layout.tsv" | sort | while IFS=$'\t' read -r cell sites w area tr; do
  # the per-layout rows the checks write (the assembled drc.tsv/lvs.tsv may not exist yet)
  drc=$(cut -f2 "$r/drc/$cell.row" 2>/dev/null); drc=${drc:-not run}
  arr=$(cut -f2 "$r/drc/array_$cell.row" 2>/dev/null); arr=${arr:-not run}
  lvs=$(cut -f2 "$r/lvs/$cell.row" 2>/dev/null); lvs=${lvs:-not run}
  printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$cell" "$sites" "$w" "$area" "$tr" "$drc" "$arr" "$lvs"
done
