#!/bin/sh
# Runs the design study copy_options.sp at the eleven corners of the specification and at
# codes 1 and 10, two ngspice runs at once, each in its own folder under $1 (build/study
# unless given), and prints the lines of figures. Hand-written.
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:-$root/build/study/copy_options}
rm -rf "$out"
mkdir -p "$out"
run() {
    corner=$1 code=$2
    process=${corner%%_*}
    rest=${corner#*_}
    temp=${rest%C}
    temp=$(echo "$temp" | sed 's/^n/-/; s/^0*\([0-9]\)/\1/')
    dir="$out/${corner}_code$code"
    mkdir -p "$dir"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$dir/.spiceinit"
    sed "s|ROOT|$root|; s|{CODE}|$code|; s|^\* CORNER\$|.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process\\
.temp $temp|" "$here/copy_options.sp" > "$dir/deck.sp"
    if ! (cd "$dir" && ngspice -b deck.sp > run.log 2>&1); then
        echo "ngspice failed in $dir" > "$dir/failed"
    fi
}
for corner in tt_025C tt_n40C tt_125C ss_n40C ss_125C ff_n40C ff_125C sf_n40C sf_125C fs_n40C fs_125C; do
    for code in 1 10; do
        run $corner $code &
        if [ $(jobs -p | wc -l) -ge 2 ]; then wait; fi
    done
done
wait
if ls "$out"/*/failed > /dev/null 2>&1; then
    cat "$out"/*/failed
    exit 1
fi
for dir in "$out"/*; do
    echo "== $(basename "$dir")"
    grep -E '^(node|g_reg|a_reg|t_reg|vdsat|off|gain)' "$dir/run.log"
done
