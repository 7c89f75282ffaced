#!/bin/sh
# refbuf_tmr through the stock flow
# A whole run took 55 s on 2 cores of this machine (signoff sim, bench flow).
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow/run}

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow in FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v python3 > /dev/null || fail "python3 is missing"

# Yosys's abc can hang with TERM unset and a long TMPDIR, as in CI, so keep TMPDIR short
export TMPDIR=/tmp

# start from an empty flow folder
mkdir -p "$work" || fail "cannot make $work"
cd "$work" || exit 1
rm -rf logs objects reports results flow.log

# run the stages one by one
# The flow's own log holds lines such as "Number of violations = 0", so it stays in flow.log.
for stage in synth floorplan place cts route finish; do
    echo "flow/run.sh: $stage"
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$stage" >> flow.log 2>&1
    status=$?
    if [ $status -ne 0 ]; then
        tail -n 40 flow.log >&2
        fail "stage $stage failed with status $status, log in $work/flow.log"
    fi
done

# read the final timing and the router's counts
base=sky130hd/refbuf_tmr/base
python3 "$root/flow/reports.py" "$work/reports/$base/6_corners.rpt" \
    "$work/logs/$base/5_2_route.json" || fail "reports could not be read"
echo "flow/run.sh: done"
