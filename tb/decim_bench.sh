#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
top=atrivo_decim_tb
sources=(tb/atrivo_decim_tb.sv rtl/atrivo_decim.sv model/atrivo_model.sv)

fail() {
  echo "decim_bench: $*" >&2
  exit 1
}

# Runs a step with its output in a log, and shows the log's end when the step fails.
step() {
  local log=$out/$1
  shift
  "$@" >"$log" 2>&1 || { tail -n 30 "$log" >&2; fail "$* failed, see $log"; }
}

# Reads one "name = count" line of a simulation log.
count() {
  local values
  values=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$out/$1")
  [[ $values =~ ^[0-9]+$ ]] || fail "no single count '$2' in $out/$1"
  echo "$values"
}

for source in "${sources[@]}"; do
  [ -f "$source" ] || fail "$source is missing"
done
command -v iverilog >/dev/null && command -v vvp >/dev/null || fail "Icarus Verilog (iverilog, vvp) is not installed"
command -v verilator >/dev/null || fail "verilator is not installed"

# RTL LINT
# Warnings are counted, not fatal, so that a planted fault still gives its word counts.
step lint.log verilator --lint-only -Wall -Wno-fatal rtl/atrivo_decim.sv
lint_warnings=$(grep -c '^%Warning' "$out/lint.log" || true)

# ICARUS
step icarus_build.log iverilog -g2012 -Wall -Wno-timescale -o "$out/icarus.vvp" -s $top "${sources[@]}"
step icarus.log vvp -n "$out/icarus.vvp"

# VERILATOR
# A fresh object folder each run, so nothing is reused from an earlier build.
rm -rf "$out/verilator"
step verilator_build.log verilator --binary --timing -j 2 -Wno-fatal --top-module $top \
  -Mdir "$out/verilator" -o $top "${sources[@]}"
step verilator.log "$out/verilator/$top"

# FIGURES
icarus_words=$(count icarus.log words)
icarus_failures=$(count icarus.log failures)
verilator_words=$(count verilator.log words)
verilator_failures=$(count verilator.log failures)
unknown_outputs=$(count icarus.log unknown_outputs)
unknown_inputs=$(count icarus.log unknown_inputs)

echo "lint_warnings = $lint_warnings"
echo "icarus_words = $icarus_words"
echo "icarus_failures = $icarus_failures"
echo "verilator_words = $verilator_words"
echo "verilator_failures = $verilator_failures"
echo "unknown_inputs = $unknown_inputs"
echo "failures = $(( icarus_failures + verilator_failures ))"
echo "unknown_outputs = $unknown_outputs"
