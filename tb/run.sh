#!/bin/sh
# Test-mode register benches in Icarus
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work" || exit 1
cd "$work" || exit 1

fail() {
    echo "tb/run.sh: $*" >&2
    exit 1
}

# run one bench and check that it printed its figure once
bench() {
    name=$1
    figure=$2
    shift 2
    echo "tb/run.sh: compiling $name"
    iverilog -g2012 -o "$name.vvp" "$@" > "$name.compile.log" 2>&1
    status=$?
    cat "$name.compile.log"
    [ $status -eq 0 ] || fail "$name does not compile"

    echo "tb/run.sh: running $name"
    vvp -n "$name.vvp" > "$name.log" 2>&1
    status=$?
    cat "$name.log"
    [ $status -eq 0 ] || fail "$name stopped with status $status"
    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$name.log")
    [ "$lines" -eq 1 ] || fail "$name printed $figure $lines times, expected once"
}

for file in rtl/refbuf_tmr.sv model/refbuf_model.sv tb/refbuf_tmr_tb.sv tb/refbuf_tmr_reset_tb.sv; do
    [ -f "$root/$file" ] || fail "$file is missing"
done

bench refbuf_tmr_tb failures \
    "$root/tb/refbuf_tmr_tb.sv" "$root/rtl/refbuf_tmr.sv" "$root/model/refbuf_model.sv"
bench refbuf_tmr_reset_tb unknown_after_reset \
    "$root/tb/refbuf_tmr_reset_tb.sv" "$root/rtl/refbuf_tmr.sv"

echo "tb/run.sh: done"
