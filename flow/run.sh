#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || fail "usage: flow/run.sh WORK_FOLDER, or set SIGNOFF_DIR"
mkdir -p "$work"
work=$(cd "$work" && pwd)
config=$(cd "$(dirname "$0")" && pwd)/config.mk

# KLayout and OpenROAD write their settings under HOME, which CI leaves empty, so give them the work folder
export HOME=$work/home
mkdir -p "$HOME"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" finish > "$work/flow.log" 2>&1 ||
  fail "the flow stopped; see $work/flow.log"

logs=$work/logs/ihp-sg13g2/indigo_seq/base
report=$logs/6_report.json
route=$logs/5_2_route.json
for file in "$report" "$route"; do
  [ -s "$file" ] || fail "no report $file"
done

figure() {
  local value
  value=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$1" "$2" 2>/dev/null) ||
    fail "no $2 in $1"
  [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "$2 in $1 is '$value'"
  echo "$value"
}

setup=$(figure "$report" finish__timing__setup__ws)
hold=$(figure "$report" finish__timing__hold__ws)
violations=$(figure "$route" detailedroute__route__drc_errors)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
