#!/bin/bash
# scripts/stages.sh TARGET... -- run make targets one after another (make test), print the
# time of each as it ends and a table at the end; stops at the first that fails, naming it.
# Each stage gets its own ledger of checks (CHECKS_DIR/<stage>.tsv, verify/ledger.tcl),
# emptied before it starts, where its checks record their verdicts; the stage's own exit
# status is recorded there too (kind stage). Every tool run of a stage records its wall time
# in RUNS_DIR/<stage>.tsv (the timing shim, scripts/timed/_timed), and each stage's wall time
# goes to RUNS_DIR/_stages.tsv (verify/times.tcl reads both). Exits 0 only if every stage
# ran and passed.
: "${CHECKS_DIR:=build/checks}"
: "${RUNS_DIR:=build/times}"
mkdir -p "$CHECKS_DIR" "$RUNS_DIR"
names=()
times=()
n=0
start=$(date +%s)
for t in "$@"; do
    n=$((n + 1))
    s=$(date +%s)
    echo "==== stage $t ($n of $#)"
    export CHECKS_FILE="$CHECKS_DIR/$t.tsv"
    # every tool run of the stage records its wall time here (scripts/timed/_timed)
    export RUNS_FILE="$PWD/$RUNS_DIR/$t.tsv"
    rm -f "$CHECKS_FILE" "$RUNS_FILE"
    # -k: a target that fails does not stop the stage's other targets, so their checks
    # still run and are counted
    if ! make -k --no-print-directory "$t"; then
        tclsh verify/ledger.tcl record stage "$t" fail "make $t failed after $(( $(date +%s) - s )) s"
        printf '%s\t%s\tfail\n' "$t" "$(( $(date +%s) - s ))" >> "$RUNS_DIR/_stages.tsv"
        echo "==== stage $t FAILED after $(( $(date +%s) - s )) s: rerun 'make $t' to see it alone"
        exit 1
    fi
    tclsh verify/ledger.tcl record stage "$t" pass "$(( $(date +%s) - s )) s"
    printf '%s\t%s\tpass\n' "$t" "$(( $(date +%s) - s ))" >> "$RUNS_DIR/_stages.tsv"
    names+=("$t")
    times+=("$(( $(date +%s) - s ))")
    echo "==== stage $t passed in ${times[$((n - 1))]} s"
done
unset CHECKS_FILE RUNS_FILE
echo
echo "stage                 time (s)"
for i in "${!names[@]}"; do printf '%-20s %9d\n' "${names[$i]}" "${times[$i]}"; done
printf '%-20s %9d\n' total $(( $(date +%s) - start ))
if [ "${#names[@]}" -ne "$#" ] || [ "$#" -eq 0 ]; then
    echo "stages: ${#names[@]} of $# stages passed"; exit 1
fi
