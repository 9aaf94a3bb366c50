#!/bin/sh
# Builds and tests the control logic with Icarus Verilog. Run from the project's root.
#   sh rtl/build.sh vvp    compile build/rtl/tcam_ctrl.vvp, the model that d_cosim loads
#   sh rtl/build.sh test   run the logic benches (tb/); prints each bench's summary, then
#                          "failures = N" (all benches) and "reset_unknowns = N"; exits
#                          non-zero when a bench fails or does not run
#   sh rtl/build.sh reset  build and run the reset test alone; prints "reset_unknowns = N"
#                          (the sign-off's logic bench: the self-checking bench around the
#                          real-number model is not built yet, so it prints no failures figure)
#   sh rtl/build.sh        both
set -u
OUT=build/rtl
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
mkdir -p "$OUT"

build_vvp() {
    # -s names the top: d_cosim's Icarus shim takes the first top module's ports, in order.
    "$IVERILOG" -g2012 -Wall -s tcam_ctrl -o "$OUT/tcam_ctrl.vvp" rtl/tcam_ctrl.sv || exit 1
    echo "built $OUT/tcam_ctrl.vvp"
}

run_tests() {
    total=0
    unknowns=""
    status=0
    for tb in tb_cal tb_reset tb_user; do
        log="$OUT/$tb.log"
        if ! "$IVERILOG" -g2012 -Wall -s "$tb" -o "$OUT/$tb.vvp" \
                "tb/$tb.sv" tb/replica_model.sv rtl/tcam_ctrl.sv; then
            echo "$tb: does not compile"
            status=1
            total=$((total + 1))
            continue
        fi
        "$VVP" -n "$OUT/$tb.vvp" > "$log" 2>&1
        rc=$?
        grep -E '^FAIL|passed,' "$log"
        n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
        if [ -z "$n" ]; then
            echo "$tb: no summary (exit $rc)"
            n=1
        fi
        [ "$rc" -ne 0 ] && [ "$n" -eq 0 ] && n=1
        [ "$n" -ne 0 ] && status=1
        total=$((total + n))
        if [ "$tb" = tb_reset ]; then
            unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
        fi
    done
    echo "failures = $total"
    if [ -z "$unknowns" ]; then
        echo "tb_reset printed no reset_unknowns"
        exit 1
    fi
    echo "reset_unknowns = $unknowns"
    exit $status
}

run_reset() {
    "$IVERILOG" -g2012 -Wall -s tb_reset -o "$OUT/tb_reset.vvp" \
        tb/tb_reset.sv tb/replica_model.sv rtl/tcam_ctrl.sv || exit 1
    "$VVP" -n "$OUT/tb_reset.vvp" > "$OUT/tb_reset.log" 2>&1
    rc=$?
    unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$OUT/tb_reset.log" | tail -1)
    if [ -z "$unknowns" ]; then
        echo "tb_reset printed no reset_unknowns (exit $rc)"
        exit 1
    fi
    echo "reset_unknowns = $unknowns"
    exit $rc
}

case "${1:-all}" in
    reset) run_reset ;;
    vvp)  build_vvp ;;
    test) run_tests ;;
    all)  build_vvp; run_tests ;;
    *)    echo "usage: sh rtl/build.sh [vvp|test|all]" >&2; exit 2 ;;
esac
