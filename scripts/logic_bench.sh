#!/bin/bash
# Havlic logic bench and reset test

set -euo pipefail

cd "$(dirname "$0")/.."
build=build/logic
sources="rtl/prescaler.sv rtl/havlic_model.sv"

# The benches include the model's pins from tests/havlic_model_pins.svh.
includes="-I tests"

say() {
    echo "logic: $*"
}

stop() {
    echo "logic: $*" >&2
    exit 1
}

# Check the tools
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || stop "$tool is not installed"
done

rm -rf "$build"
mkdir -p "$build"

# Build the bench and the reset test
say "building the bench and the reset test in $build"
iverilog -g2012 $includes -o "$build/bench.vvp" $sources tests/logic/havlic_logic_bench.sv \
    > "$build/bench_build.log" 2>&1 || { cat "$build/bench_build.log" >&2; stop "the bench did not build"; }
iverilog -g2012 $includes -o "$build/reset.vvp" $sources tests/logic/havlic_reset_test.sv \
    > "$build/reset_build.log" 2>&1 || { cat "$build/reset_build.log" >&2; stop "the reset test did not build"; }

# Stop the model on each broken parameter file
# Their messages go to the logs only, because these stops are expected.
refuse() {
    local file=$1 expected=$2 name
    name=$(basename "$file" .params)
    if vvp -n "$build/reset.vvp" "+params=$file" > "$build/$name.log" 2>&1; then
        stop "the model ran on $file, which it must refuse"
    fi
    grep -qF "$expected" "$build/$name.log" \
        || stop "the model stopped on $file without saying '$expected', see $build/$name.log"
    say "the model refused $file as it must"
}

for file in tests/cases/model_unknown.params tests/cases/model_missing.params tests/cases/model_garbled.params; do
    [ -f "$file" ] || stop "$file is missing"
    expected=$(sed -n 's/^# The model must stop with: //p' "$file")
    [ -n "$expected" ] || stop "$file names no expected message"
    refuse "$file" "$expected"
done
refuse "$build/absent.params" "cannot open the parameter file"

# Run the bench
say "running the bench"
vvp -n "$build/bench.vvp" +params=tests/cases/logic_bench.params | tee "$build/bench.log" \
    || stop "the bench stopped, see $build/bench.log"
tail -n 1 "$build/bench.log" | grep -qE '^failures = [0-9]+$' \
    || stop "the bench did not reach its end, see $build/bench.log"

# Run the reset test
say "running the reset test"
vvp -n "$build/reset.vvp" +params=tests/cases/model_nominal.params | tee "$build/reset.log" \
    || stop "the reset test stopped, see $build/reset.log"
tail -n 1 "$build/reset.log" | grep -qE '^unknown_outputs = [0-9]+$' \
    || stop "the reset test did not reach its end, see $build/reset.log"
