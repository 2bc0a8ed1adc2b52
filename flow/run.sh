#!/usr/bin/env bash
# ============================================================================
# run.sh  sequencer through the OpenROAD flow and sign-off timing
# ============================================================================

set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work="$out/orfs"
design="ihp-sg13g2/ermsha_seq/base"
results="$work/results/$design"
logs="$work/logs/$design"
lib_dir="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

[[ -f "$root/flow/config.mk" ]] || fail "start in the project root"
[[ -n "${FLOW_HOME:-}" ]] || fail "FLOW_HOME is not set"

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# The work area is cleared first, because the flow's make rules do not track
# every setting in config.mk. Yosys needs TMPDIR when HOME is empty.
rm -rf "$work"
mkdir -p "$work"
export TMPDIR="${TMPDIR:-/tmp}"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$out/flow.log" 2>&1 \
    || fail "the flow stopped, see $out/flow.log"

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s "$results/$file" ]] || fail "the flow wrote no $file"
done

# ----------------------------------------------------------------------------
# Router violations
# ----------------------------------------------------------------------------

violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
value = metrics["detailedroute__route__drc_errors"]
if not isinstance(value, int) or isinstance(value, bool):
    raise SystemExit(f"violation count {value!r} is not an integer")
print(value)
PYTHON
) || fail "no violation count in $logs/5_2_route.json"

# ----------------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------------

declare -A liberty=(
    [slow]="$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib"
    [fast]="$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib"
)

setups=()
holds=()
for corner in slow fast; do
    result="$out/timing_$corner.txt"
    rm -f "$result"
    LIBERTY="${liberty[$corner]}" ODB="$results/6_final.odb" \
    SPEF="$results/6_final.spef" SDC_PATH="$root/flow/constraint.sdc" RESULT="$result" \
        openroad -exit -no_init -threads 1 -no_splash "$root/flow/timing.tcl" \
        > "$out/timing_$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed, see $out/timing_$corner.log"

    setup=$(awk '$1 == "setup" { print $2 }' "$result")
    hold=$(awk '$1 == "hold" { print $2 }' "$result")
    for value in "$setup" "$hold"; do
        [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] \
            || fail "unreadable slack '$value' at the $corner corner"
    done
    setups+=("$setup")
    holds+=("$hold")
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

worst() {
    printf '%s\n' "$@" | sort -g | head -n 1
}

echo "setup_slack_ns = $(worst "${setups[@]}")"
echo "hold_slack_ns = $(worst "${holds[@]}")"
echo "route_violations = $violations"
