#!/bin/sh
# Yosys check of every_cell

set -u
cd "$(dirname "$0")/../.." || exit 1
BUILD=build/block
LOG=$BUILD/every_cell_yosys.log
LIBERTY=lib/glideramp_tt.lib
MODELS=$(echo verilog/pfal_*.v)
BLOCK=blocks/every_cell/every_cell.v

# find the tool and the sources
if ! command -v yosys >/dev/null 2>&1; then
    echo "yosys: FAIL yosys not found"
    exit 1
fi
for file in $LIBERTY $MODELS $BLOCK; do
    if [ ! -f "$file" ]; then
        echo "yosys: FAIL $file not found"
        exit 1
    fi
done
mkdir -p "$BUILD"
echo "yosys: $(yosys -V)"

# The Liberty cells come in as black boxes and the models then replace them, so the block is
# elaborated on the models. read_verilog takes -noblackbox because it would otherwise turn
# pfal_pcstrap, whose body is empty, into a black box.
echo "yosys: elaborate $BLOCK on $MODELS"
yosys -l "$LOG" -q -p "
read_liberty -lib $LIBERTY
read_verilog -noblackbox -DUSE_POWER_PINS $MODELS
read_verilog $BLOCK
hierarchy -check -top every_cell
select -assert-none =A:blackbox
check -assert
tee -o $BUILD/every_cell_yosys.stat stat
"
status=$?

# judge the log
grep "Replacing existing blackbox module" "$LOG"
if [ $status -ne 0 ]; then
    grep -A3 "ERROR" "$LOG"
    echo "yosys: FAIL yosys exited $status, see $LOG"
    exit 1
fi
if grep -q -i -e "ERROR" -e "Warning" "$LOG"; then
    grep -i -e "ERROR" -e "Warning" "$LOG"
    echo "yosys: FAIL errors or warnings in $LOG"
    exit 1
fi

# print the cell counts
cat $BUILD/every_cell_yosys.stat
echo "yosys: every_cell PASS, no black box and no unknown port"
