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
    read_slang rtl/*.sv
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
echo "lonar_top cells = $cells"
