#!/usr/bin/env bash
# ==============================================================================
# synth_check.sh    Synthesise lonar_top on ASAP7 and count its cells
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp

# ------------------------------------------------------------------------------
# Slow-corner RVT Liberty of the flow's platform
# ------------------------------------------------------------------------------
library="${FLOW_HOME:?FLOW_HOME is not set}/platforms/asap7/lib/NLDM"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

liberty=()
for group in SIMPLE INVBUF AO OA SEQ; do
  found=("$library"/asap7sc7p5t_"$group"_RVT_SS_nldm_*.lib*)
  if [ "${#found[@]}" -ne 1 ] || [ ! -f "${found[0]}" ]; then
    echo "synth_check: expected one $group RVT SS Liberty in $library" >&2
    exit 1
  fi
  target="$work/$group.lib"
  case "${found[0]}" in
    *.gz) gunzip -c "${found[0]}" > "$target" ;;
    *)    cp "${found[0]}" "$target" ;;
  esac
  liberty+=("$target")
done

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# The flow keeps scan and clock-gating cells out of synthesis, and so does
# this check.
read_libraries=""
abc_libraries=""
for file in "${liberty[@]}"; do
  read_libraries+="read_liberty -lib $file; "
  abc_libraries+="-liberty $file "
done

log="$work/yosys.log"
if ! yosys -q -l "$log" -p "
    $read_libraries
    design -save libraries
    read_slang -D SYNTHESIS --keep-hierarchy rtl/*.sv
    hierarchy -check -top lonar_top
    synth -top lonar_top
    dfflibmap -dont_use *SDF* -dont_use *ICG* -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -liberty $work/SEQ.lib
    abc -dont_use *SDF* -dont_use *ICG* -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* $abc_libraries
    opt_clean -purge
    tee -q -o $work/modules.txt stat
    design -load libraries
    read_slang -D SYNTHESIS rtl/*.sv
    hierarchy -check -top lonar_top
    synth -top lonar_top -flatten
    check -assert
    select -assert-none t:\$dlatch t:\$_DLATCH_*
    dfflibmap -dont_use *SDF* -dont_use *ICG* -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -liberty $work/SEQ.lib
    abc -dont_use *SDF* -dont_use *ICG* -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* $abc_libraries
    opt_clean -purge
    check -assert
    select -assert-none t:\$dlatch t:\$_DLATCH_* t:\$_DFF* t:\$_SDFF* t:\$_ALDFF* t:\$_DFFSR*
    select -assert-none t:\$_*
    select -assert-count 1 c:word_clock_driver t:BUFx4_ASAP7_75t_R %i
    tee -q -o $work/stat.txt stat
"; then
  tail -n 30 "$log" >&2
  echo "synth_check: yosys failed" >&2
  exit 1
fi

cells=$(awk '/cells$/ && $1 ~ /^[0-9]+$/ { value = $1 } /Number of cells:/ { value = $NF } END { print value }' "$work/stat.txt")
if ! [[ "$cells" =~ ^[0-9]+$ ]] || [ "$cells" -eq 0 ]; then
  echo "synth_check: no cell count in the yosys statistics" >&2
  exit 1
fi
cp "$work/stat.txt" "${SYNTH_STAT:-/dev/null}"

# ------------------------------------------------------------------------------
# Cells by module
# ------------------------------------------------------------------------------
# Taken from the pass that keeps the hierarchy, so the sum differs a little
# from the flat count below.
if ! awk '
  /^=== design hierarchy ===$/ { module = ""; next }
  /^=== .* ===$/ { module = $2; sub(/\$.*/, "", module); counted = 0; next }
  module != "" && !counted && (($2 == "cells" && NF == 2) || /Number of cells:/) {
    value = /Number of cells:/ ? $NF : $1
    if (!(module in cells)) order[++modules] = module
    instances[module]++; cells[module] += value; total += value; counted = 1
  }
  END {
    if (modules == 0) exit 1
    printf "%-16s %9s %9s\n", "module", "instances", "cells"
    for (row = modules; row >= 1; row--)
      printf "%-16s %9d %9d\n", order[row], instances[order[row]], cells[order[row]]
    printf "%-16s %9s %9d\n", "total", "", total
  }' "$work/modules.txt"; then
  echo "synth_check: no cell count by module in the yosys statistics" >&2
  exit 1
fi
echo "lonar_top cells = $cells"
