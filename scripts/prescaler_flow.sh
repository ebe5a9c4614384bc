#!/usr/bin/env bash
# Prescaler through the stock OpenROAD flow

set -euo pipefail

# Settings
RUN=build/flow
CONFIG=$RUN/config
STAGES="synth floorplan place cts route finish"
PLATFORM=ihp-sg13g2
DESIGN=prescaler

# Report progress and failures
say() { echo "prescaler_flow: $*"; }
fail() { echo "prescaler_flow: $*" >&2; exit 1; }

# Check the tools and the sources
[ -f rtl/prescaler.sv ] || fail "run from the project's root: rtl/prescaler.sv is not here"
[ -n "${FLOW_HOME:-}" ] || fail "set FLOW_HOME to OpenROAD-flow-scripts' flow folder"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in FLOW_HOME ($FLOW_HOME)"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done

# Start a fresh run folder
# The flow's make keeps no record of the configuration, so an old run could pass for a new one.
START=$(date +%s.%N)
rm -rf "$RUN"
mkdir -p "$CONFIG"
cp flow/prescaler.mk flow/prescaler.sdc flow/tracks.tcl flow/fastroute.tcl flow/post_cts.tcl flow/slack.tcl "$CONFIG"/

# Run the flow
# An outer make would pass its own flags and variables on to the flow, so they are cleared.
for stage in $STAGES; do
    say "flow stage $stage"
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C "$RUN" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/$CONFIG/prescaler.mk" \
        PROJECT_ROOT="$PWD" NUM_CORES=1 "$stage" >> "$RUN/flow.log" 2>&1 \
        || { tail -n 20 "$RUN/flow.log" >&2; fail "flow stage $stage failed, see $RUN/flow.log"; }
done

# Check the results
RESULTS=$RUN/results/$PLATFORM/$DESIGN/base
LOGS=$RUN/logs/$PLATFORM/$DESIGN/base
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$RESULTS/6_final.gds" "$LOGS/5_2_route.json" "$LOGS/6_report.log"; do
    [ -s "$file" ] || fail "the flow left no $file"
done
AREA=$(grep -m 1 "^Design area" "$LOGS/6_report.log") || fail "no design area in $LOGS/6_report.log"
say "${AREA%.}"

# Count routing and antenna violations
VIOLATIONS=$(python3 - "$LOGS/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
counts = [metrics.get(key) for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")]
if not all(isinstance(count, int) and count >= 0 for count in counts):
    sys.exit(f"the route metrics lack a violation count: {counts}")
print(f"{counts[0]} {counts[1]}")
EOF
) || fail "can't read the violation counts from $LOGS/5_2_route.json"
read -r DRC ANTENNA <<< "$VIOLATIONS"
say "detailed route left $DRC DRC and $ANTENNA antenna violations"

# Time each corner
# Read the corner's Liberty files as the flow read them, so both judge the same views.
declare -A SLACK
for corner in slow fast; do
    LIBERTY=$(awk -v corner="$corner" '$1 == "read_liberty" && $2 == "-corner" && $3 == corner { print $4 }' "$LOGS/6_report.log" | sort -u)
    [ -n "$LIBERTY" ] || fail "the flow read no Liberty for the $corner corner, see $LOGS/6_report.log"
    FLOW_LIBERTY=$LIBERTY FLOW_ODB=$RESULTS/6_final.odb FLOW_SPEF=$RESULTS/6_final.spef FLOW_SDC=$CONFIG/prescaler.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$CONFIG/slack.tcl" > "$RUN/slack_$corner.log" 2>&1 \
        || { tail -n 20 "$RUN/slack_$corner.log" >&2; fail "timing at the $corner corner failed, see $RUN/slack_$corner.log"; }
    for side in max min; do
        found=$(awk -v side="$side" '$1 == "worst" && $2 == "slack" && $3 == side { print $4 }' "$RUN/slack_$corner.log")
        [[ "$found" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] \
            || fail "no worst $side slack in $RUN/slack_$corner.log (read '$found')"
        SLACK[$corner,$side]=$found
    done
    say "$corner corner: setup slack ${SLACK[$corner,max]} ns, hold slack ${SLACK[$corner,min]} ns"
done

# Take the worse corner
worse() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
SETUP=$(worse "${SLACK[slow,max]}" "${SLACK[fast,max]}")
HOLD=$(worse "${SLACK[slow,min]}" "${SLACK[fast,min]}")

# Report the run's time
times > "$RUN/times.txt"
CPU=$(tail -n 1 "$RUN/times.txt" | awk '{ split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }')
WALL=$(awk -v start="$START" -v end="$(date +%s.%N)" 'BEGIN { printf "%.0f", end - start }')
say "wall time $WALL s, CPU time $CPU s"

# Print the figures
echo "violations = $((DRC + ANTENNA))"
echo "setup_slack_ns = $SETUP"
echo "hold_slack_ns = $HOLD"
