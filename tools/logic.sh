#!/bin/sh
# ==============================================================================
# logic.sh : Icarus benches of the test controller
# ==============================================================================

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
folder=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$folder" || exit 1
folder=$(cd "$folder" && pwd) || exit 1
cd "$root" || exit 1

status=0

# ------------------------------------------------------------------------------
# One testbench: compile, run, print its figure
# ------------------------------------------------------------------------------
bench() {
    top=$1
    figure=$2
    log="$folder/$top.log"

    if ! iverilog -g2012 -o "$folder/$top.vvp" -s "$top" "bench/$top.sv" rtl/bhasel_ctrl.sv \
            >"$folder/$top.compile.log" 2>&1; then
        cat "$folder/$top.compile.log" >&2
        echo "logic: $top does not compile" >&2
        status=1
        return
    fi

    if ! vvp -n "$folder/$top.vvp" >"$log" 2>&1; then
        cat "$log" >&2
        echo "logic: $top stopped with an error" >&2
        status=1
        return
    fi

    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$log")
    if [ "$lines" != 1 ]; then
        cat "$log" >&2
        echo "logic: $top printed $lines lines of $figure, expected one" >&2
        status=1
        return
    fi

    line=$(grep "^$figure = " "$log")
    if [ "$line" != "$figure = 0" ]; then
        grep -v "^$figure = " "$log" >&2
    fi
    echo "$line"
}

bench ctrl_tb       failures
bench ctrl_reset_tb unknown_outputs

exit $status
