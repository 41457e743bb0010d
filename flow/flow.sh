#!/usr/bin/env bash
# sinc2_dec through the stock OpenROAD flow, then each Liberty corner timed alone
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sinc2_dec/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() { echo "flow: error: $*" >&2; exit 1; }

for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"

# stock flow, two threads
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 >"$work/flow.log" 2>&1 \
    || { tail -20 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

# sign-off timing, one corner a session
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    RESULTS="$results" LIBERTY="$lib" SDC="$root/flow/sinc2_dec.sdc" openroad -exit -no_init "$root/flow/figures.tcl" \
        >"$work/$corner.log" 2>&1 || { tail -20 "$work/$corner.log" >&2; fail "timing at $corner failed"; }
done

python3 "$root/tools/flow_figures.py" --slow "$work/slow.log" --fast "$work/fast.log" \
    --route "$work/logs/sky130hd/sinc2_dec/base/5_2_route.json"
