#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

status=0

# signoff reads every "name = number" line on stdout, so the tools write only to logs
bench() {
    local top=$1 figure=$2
    shift 2
    local line

    rm -f "$out/$top.vvp" "$out/$top.log"
    if ! iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$@" > "$out/${top}_compile.log" 2>&1; then
        echo "run.sh: $top does not compile, see $out/${top}_compile.log" >&2
        status=1
        return
    fi
    if ! timeout 300 vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1; then
        echo "run.sh: $top failed or timed out, see $out/$top.log" >&2
        status=1
        return
    fi

    line=$(grep -E "^$figure = [0-9]+\$" "$out/$top.log")
    if [ "$(printf '%s' "$line" | grep -c .)" -ne 1 ]; then
        echo "run.sh: $top printed no single '$figure' line, see $out/$top.log" >&2
        status=1
        return
    fi
    echo "$line"
}

bench kavga_ctrl_tb bench_failures \
    "$root/rtl/kavga_ctrl.sv" "$root/model/kavga_model.sv" "$root/tests/logic/kavga_ctrl_tb.sv"
bench kavga_reset_tb reset_unknowns \
    "$root/rtl/kavga_ctrl.sv" "$root/tests/logic/kavga_reset_tb.sv"

exit $status
