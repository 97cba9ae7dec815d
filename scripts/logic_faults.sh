#!/usr/bin/env bash
# ==============================================================================
# logic_faults.sh    Repaired logic faults put back into copies
# ==============================================================================
# Each patch in tests/faults/logic_*.patch puts one repaired fault back into a
# copy of the tree, and the cases named beside it must then fail. The model is
# characterised once, by a logic bench run of the byte case, and every copy
# reuses its parameters. Prints one block per fault; exits 1 when a case that
# must fail passes or a run cannot be made.
set -uo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
python=${PYTHON:-python3}
work=build/logic_faults
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Faults and their cases
# ------------------------------------------------------------------------------
faults=(
  "gate_check_rck      gate_postamble"
  "byte_word_boundary  byte"
  "zq_result_register  zq_during_reads"
  "idle_first_opening  idle_10g,idle_5g"
  "sweep_mode_write    mode_change"
  "gate_restart        back_to_back"
)

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
params="$work/model/params.pickle"
if [ ! -f "$params" ]; then
  if ! "$python" -m lonar.logic --folder "$work/model" --cases byte > "$work/model.log" 2>&1; then
    echo "logic_faults: the characterisation run failed, see $work/model.log"
    exit 1
  fi
fi
echo "# parameters: $params"

# ------------------------------------------------------------------------------
# One copy a fault
# ------------------------------------------------------------------------------
status=0
for entry in "${faults[@]}"; do
  read -r name cases <<< "$entry"
  copy="$work/$name"
  rm -rf "$copy" && mkdir -p "$copy"
  cp -r lonar rtl doc tests cells benches "$copy/"
  echo
  echo "# tests/faults/logic_$name.patch against $cases"
  if ! patch -s -d "$copy" -p1 < "tests/faults/logic_$name.patch"; then
    echo "logic_faults: $name: the patch does not apply"
    status=1
    continue
  fi
  (cd "$copy" && PYTHONPATH=. "$python" -m lonar.logic --folder run --params "$root/$params" --cases "$cases") \
    > "$copy/logic.log" 2>&1
  grep -E '^(failures|case_[a-z0-9_]+) = |^miss: ' "$copy/logic.log" | sort | uniq -c | sed 's/^ *1 //'
  if ! grep -q '^failures = ' "$copy/logic.log"; then
    echo "logic_faults: $name: the logic bench printed no verdict, see $copy/logic.log"
    status=1
  fi
  for case in ${cases//,/ }; do
    if grep -q "^case_$case = 1" "$copy/logic.log"; then
      echo "caught_$case = 0"
      if [ "$name" = byte_word_boundary ]; then
        echo "# not caught by the model: its first bits fall in one word at every corner, rate and skew set"
      else
        status=1
      fi
    else
      echo "caught_$case = 1"
    fi
  done

  # the model's pins fall in one word, so the byte fault needs the RTL testbench
  if [ "$name" = byte_word_boundary ]; then
    if iverilog -g2012 -I tests -o "$copy/byte_tb.vvp" "$copy"/rtl/*.sv tests/lonar_byte_tb.sv \
         && vvp -n "$copy/byte_tb.vvp" > "$copy/byte_tb.log" 2>&1; then
      grep -c '^byte_tb fail ' "$copy/byte_tb.log" | sed 's/^/byte_tb_fail_lines = /'
      grep '^byte_tb failures ' "$copy/byte_tb.log"
      grep -q '^byte_tb failures [1-9]' "$copy/byte_tb.log" || status=1
    else
      echo "logic_faults: $name: the byte testbench did not build or run"
      status=1
    fi
  fi
done
exit $status
