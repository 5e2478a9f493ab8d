#!/bin/sh
# ==============================================================================
# run.sh : test controller through the stock OpenROAD flow
# ==============================================================================

set -u

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Folders and tools
root=$(cd "$(dirname "$0")/.." && pwd) || fail "no project root"
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd) || fail "cannot enter $work"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
command -v openroad >/dev/null || fail "openroad is not installed"

config=$root/flow/config.mk
results=$work/results/ihp-sg13g2/bhasel_ctrl/base
logs=$work/logs/ihp-sg13g2/bhasel_ctrl/base
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Stock flow
if ! flow finish >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped (flow.log in $work)"
fi
for file in 6_final.odb 6_final.gds 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

# Routing DRC after detailed routing
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json")
[ -n "$drc" ] || fail "no DRC count in 5_2_route.json"

# Final design, one corner a session
figures=$work/figures.txt
: >"$figures"
for corner in SLOW FAST; do
    liberty=$(flow -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p")
    [ -n "$liberty" ] || fail "no $corner Liberty from the flow"
    log=$work/timing_$corner.log
    if ! LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/final_timing.tcl" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at $corner stopped (timing_$corner.log in $work)"
    fi
    grep '^figure ' "$log" >>"$figures"
done

# Figures
# Each corner must give every figure once. A slack above 1e6 ns is OpenSTA's
# infinity, which means that nothing was timed.
awk -v drc="$drc" '
    $1 != "figure" { next }
    $3 !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ { bad = 1; next }
    { count[$2]++ }
    $2 == "antennas" && $3 + 0 > antennas { antennas = $3 + 0 }
    $2 ~ /_slack_ns$/ && (!($2 in worst) || $3 + 0 < worst[$2]) { worst[$2] = $3 + 0 }
    END {
        if (bad || count["antennas"] != 2 || count["setup_slack_ns"] != 2 || count["hold_slack_ns"] != 2)
            exit 1
        if (worst["setup_slack_ns"] > 1e6 || worst["hold_slack_ns"] > 1e6)
            exit 1
        printf "violations = %d\n", drc + antennas
        printf "setup_slack_ns = %.3f\n", worst["setup_slack_ns"]
        printf "hold_slack_ns = %.3f\n", worst["hold_slack_ns"]
    }' "$figures" || fail "the figures in figures.txt are incomplete or unbounded"
