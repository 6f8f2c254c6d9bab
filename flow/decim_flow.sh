#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${1:-${SIGNOFF_DIR:-}}

fail() {
  echo "decim_flow: $*" >&2
  exit 1
}

[ -n "$run" ] || fail "give the run folder, or set SIGNOFF_DIR"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] ||
  fail "OpenROAD-flow-scripts with the ihp-sg13g2 platform is missing (FLOW_HOME='${FLOW_HOME:-}')"
for tool in openroad yosys klayout python3; do
  command -v $tool >/dev/null || fail "$tool is not installed"
done

# FLOW
# Everything the flow writes, temporary files after synthesis too, stays under the run folder, and an
# earlier run there is cleared so that make reuses nothing.
mkdir -p "$run"
run=$(cd "$run" && pwd)
cd "$run"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2)

# CPU ticks used so far by the live processes of one process group
group_ticks() {
  python3 - "$1" <<'PY'
import os
import sys

group, ticks = int(sys.argv[1]), 0
for pid in filter(str.isdigit, os.listdir("/proc")):
    try:
        stat = open(f"/proc/{pid}/stat").read()
    except OSError:
        continue
    fields = stat[stat.rindex(")") + 2:].split()
    if int(fields[2]) == group:
        ticks += int(fields[11]) + int(fields[12])
print(ticks)
PY
}

# SYNTHESIS
# yosys drives yosys-abc through a pipe and waits for ABC to echo its "source <folder>/abc.script" line.
# With TERM unset, as in CI, ABC's line editor wraps an echo longer than 80 columns, the echo never
# arrives, and both programs wait on each other with no CPU used (OpenROAD-flow-scripts issue "yosys-abc
# deadlocks on Ubuntu 24.04 (glibc 2.39) when invoked via pipe"). ABC's temporary folder is therefore a
# short one in /tmp. The step also runs in a process group of its own, and a group that has used no CPU
# for IDLE_POLLS polls of 5 s is taken as hung, stopped, and run again from a clean folder, three times at
# most.
abc_tmp=$(mktemp -d /tmp/decim.XXXXXX)
trap 'rm -rf "$abc_tmp"' EXIT
IDLE_POLLS=24
attempts=0
while :; do
  attempts=$((attempts + 1))
  rm -rf logs objects reports results tmp "${abc_tmp:?}"/*
  mkdir tmp
  TMPDIR=$abc_tmp setsid "${flow[@]}" synth >synth.log 2>&1 < /dev/null &
  group=$!
  last=-1
  idle=0
  while kill -0 "$group" 2>/dev/null; do
    sleep 5
    ticks=$(group_ticks "$group")
    if [ "$ticks" = "$last" ]; then idle=$((idle + 1)); else idle=0; fi
    last=$ticks
    [ "$idle" -lt "$IDLE_POLLS" ] || break
  done
  if [ "$idle" -lt "$IDLE_POLLS" ]; then
    wait "$group" || { tail -n 40 synth.log >&2; fail "synthesis stopped, see $run/synth.log"; }
    break
  fi
  kill -KILL -- "-$group" 2>/dev/null || true
  wait "$group" 2>/dev/null || true
  echo "decim_flow: synthesis attempt $attempts used no CPU for $((IDLE_POLLS * 5)) s and was stopped" >&2
  [ "$attempts" -lt 3 ] || fail "synthesis hung in each of $attempts attempts, see $run/synth.log"
done

# PLACE, ROUTE, DRC
TMPDIR=$run/tmp "${flow[@]}" finish drc >flow.log 2>&1 || { tail -n 40 flow.log >&2; fail "the flow stopped, see $run/flow.log"; }

# REPORTS
reports=$run/reports/ihp-sg13g2/atrivo_decim/base
route_log=$run/logs/ihp-sg13g2/atrivo_decim/base/5_2_route.log
for file in "$reports/decim_final.rpt" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb" "$route_log"; do
  [ -f "$file" ] || fail "$file is missing"
done

# Reads one "key corner value" or "key value" line of decim_final.rpt.
final() {
  local values
  values=$(awk -v key="$1" -v corner="${2:-}" \
    '$1 == key && (corner == "" ? NF == 2 : NF == 3 && $2 == corner) { print $NF }' "$reports/decim_final.rpt")
  [[ $values =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no single '$1 ${2:-}' line in $reports/decim_final.rpt"
  echo "$values"
}

setup_slow=$(final setup_slack slow)
setup_fast=$(final setup_slack fast)
hold_slow=$(final hold_slack slow)
hold_fast=$(final hold_slack fast)
antenna_nets=$(final antenna_nets)
unrouted_nets=$(final unrouted_nets)

# The router's report lists each marker under a "violation type" line, and its log gives the total.
route_drc=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
route_total=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[ -n "$route_total" ] || fail "no violation count in $route_log"
[ "$route_drc" -eq "$route_total" ] || fail "$reports/5_route_drc.rpt lists $route_drc markers, the router's log $route_total"

deck=$(python3 "$root/flow/drc_markers.py" "$reports/6_drc.lyrdb") || fail "cannot read $reports/6_drc.lyrdb"
klayout_drc=$(awk '$1 == "klayout_drc" && $2 == "=" { print $3 }' <<<"$deck")
density_markers=$(awk '$1 == "density_markers" && $2 == "=" { print $3 }' <<<"$deck")
[[ $klayout_drc =~ ^[0-9]+$ && $density_markers =~ ^[0-9]+$ ]] || fail "cannot read the deck's counts"

# FIGURES
lower() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }

echo "synth_attempts = $attempts"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_drc = $route_drc"
echo "klayout_drc = $klayout_drc"
echo "density_markers = $density_markers"
echo "antenna_nets = $antenna_nets"
echo "unrouted_nets = $unrouted_nets"
echo "setup_slack_ns = $(lower "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(lower "$hold_slow" "$hold_fast")"
echo "violations = $(( route_drc + klayout_drc + antenna_nets + unrouted_nets ))"
