#!/bin/sh
# Icarus run of every_cell

set -u
cd "$(dirname "$0")/../.." || exit 1
BUILD=build/block
MODELS=$(echo verilog/pfal_*.v)
SOURCES="blocks/every_cell/every_cell.v $MODELS blocks/every_cell/tb_every_cell.v"

# find the tools and the sources
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "icarus: FAIL $tool not found"
        exit 1
    fi
done
for file in $SOURCES; do
    if [ ! -f "$file" ]; then
        echo "icarus: FAIL $file not found"
        exit 1
    fi
done
mkdir -p "$BUILD"
echo "icarus: $(iverilog -V 2>&1 | head -n 1)"

# compile and run one variant, then judge its log
run() {
    variant=$1
    shift
    image=$BUILD/every_cell_tb$variant.vvp
    log=$BUILD/every_cell_tb$variant.log
    echo "icarus: compile $image"
    if ! iverilog -g2012 -Wall -DUSE_POWER_PINS "$@" -o "$image" $SOURCES 2>&1; then
        echo "icarus: FAIL iverilog exited non-zero for $image"
        exit 1
    fi
    echo "icarus: run $image"
    vvp -n "$image" >"$log" 2>&1
    status=$?
    cat "$log"
    if [ $status -ne 0 ]; then
        echo "icarus: FAIL vvp exited $status for $image"
        exit 1
    fi
    if grep -q -e FAIL -e FATAL "$log"; then
        echo "icarus: FAIL the testbench reported a failure in $log"
        exit 1
    fi
    if ! grep -q "^PASS [0-9][0-9]* checks$" "$log"; then
        echo "icarus: FAIL no PASS line in $log"
        exit 1
    fi
}

# run the models without delays, then with their specify blocks
run ""
run _specify -gspecify

echo "icarus: every_cell PASS with and without specify"
