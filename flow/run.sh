#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  -  OpenROAD flow of the sinc3 decimator
#------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
variant=base
results=$work/results/ihp-sg13g2/sinc3_dec/$variant
reports=$work/reports/ihp-sg13g2/sinc3_dec/$variant

#---- stock flow ----------------------------------------------------------------
# Stop at finish because the flow's lvs target fails as installed.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=$variant finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow stopped, see build/flow/flow.log" >&2
    exit 1
fi

#---- routing violations --------------------------------------------------------
# The detailed router's report lists every violation left, and is empty when
# none is, so its count is held against the router's own last total. The
# antenna count comes from the check run after routing.
drc=$reports/5_route_drc.rpt
log=$work/logs/ihp-sg13g2/sinc3_dec/$variant/5_2_route.log
if [[ ! -f $drc ]] || ! grep -q 'DRT-0199' "$log"; then
    echo "error: no detailed routing report" >&2
    exit 1
fi
listed=$(grep -c 'violation type' "$drc" || true)
total=$(grep 'DRT-0199' "$log" | tail -n 1 | awk '{print $NF}' | tr -d .)
antenna=$(grep 'ANT-0002' "$log" | tail -n 1 | awk '{print $4}')
if [[ ! $total =~ ^[0-9]+$ || ! $antenna =~ ^[0-9]+$ ]]; then
    echo "error: no violation count in the routing log" >&2
    exit 1
fi
echo "violations = $(( (listed > total ? listed : total) + antenna ))"

#---- slack at each library corner ----------------------------------------------
for corner in slow fast; do
    CORNER=$corner RESULTS=$results WORK=$work \
        openroad -no_splash -no_init -threads 1 -exit "$root/flow/slack.tcl" \
        > "$work/slack_$corner.log" 2>&1 || {
        tail -n 20 "$work/slack_$corner.log" >&2
        exit 1
    }
    grep -E '^(setup|hold)_[a-z]+_ns = ' "$work/slack_$corner.log"
done
