#!/usr/bin/env bash
# Usage: flow/cells_table.sh REPORTS_DIR — prints cells.tsv: layout facts joined with DRC and LVS results.
set -u
r=$1
printf 'cell\twidth_sites\twidth_um\tarea_um2\ttransistors\tdrc_errors\tdrc_array_errors\tlvs\n'
tail -n +2 "$r/cells-layout.tsv" | sort | while IFS=$'\t' read -r cell sites w area tr; do
  drc=$(awk -F'\t' -v c="$cell" '$1==c{print $2}' "$r/drc.tsv" 2>/dev/null); drc=${drc:-not run}
  arr=$(awk -F'\t' -v c="array_$cell" '$1==c{print $2}' "$r/drc.tsv" 2>/dev/null); arr=${arr:-not run}
  lvs=$(awk -F'\t' -v c="$cell" '$1==c{print $2}' "$r/lvs.tsv" 2>/dev/null); lvs=${lvs:-not run}
  printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$cell" "$sites" "$w" "$area" "$tr" "$drc" "$arr" "$lvs"
done
