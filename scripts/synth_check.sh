#!/bin/sh
# ==============================================================================
# synth_check.sh  -  Yosys synthesis of rx_logic, no latches or warnings
# ==============================================================================
set -e
log=build/synth/yosys.log
mkdir -p build/synth
TMPDIR=/tmp yosys -q -l $log rtl/synth.ys > /dev/null

# Every Yosys or slang warning fails, widths and drivers among them.
if grep -n -i "latch inferred\|warning" $log | grep -v "Build succeeded: 0 errors, 0 warnings"; then
    echo "synth: rx_logic has latches or warnings; see $log" >&2
    exit 1
fi
grep -q "Found and reported 0 problems" $log || { echo "synth: no clean check pass in $log" >&2; exit 1; }
echo "synth: rx_logic clean"
