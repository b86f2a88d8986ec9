#!/bin/bash
# scripts/stages.sh TARGET... -- run make targets one after another (make test), print the
# time of each as it ends and a table at the end; stops at the first that fails, naming it.
# Each stage gets its own ledger of checks (CHECKS_DIR/<stage>.tsv, verify/ledger.tcl),
# emptied before it starts, where its checks record their verdicts; the stage's own exit
# status is recorded there too (kind stage). Exits 0 only if every stage ran and passed.
: "${CHECKS_DIR:=build/checks}"
mkdir -p "$CHECKS_DIR"
names=()
times=()
n=0
start=$(date +%s)
for t in "$@"; do
    n=$((n + 1))
    s=$(date +%s)
    echo "==== stage $t ($n of $#)"
    export CHECKS_FILE="$CHECKS_DIR/$t.tsv"
    rm -f "$CHECKS_FILE"
    # -k: a target that fails does not stop the stage's other targets, so their checks
    # still run and are counted
    if ! make -k --no-print-directory "$t"; then
        tclsh verify/ledger.tcl record stage "$t" fail "make $t failed after $(( $(date +%s) - s )) s"
        echo "==== stage $t FAILED after $(( $(date +%s) - s )) s: rerun 'make $t' to see it alone"
        exit 1
    fi
    tclsh verify/ledger.tcl record stage "$t" pass "$(( $(date +%s) - s )) s"
    names+=("$t")
    times+=("$(( $(date +%s) - s ))")
    echo "==== stage $t passed in ${times[$((n - 1))]} s"
done
unset CHECKS_FILE
echo
echo "stage                 time (s)"
for i in "${!names[@]}"; do printf '%-20s %9d\n' "${names[$i]}" "${times[$i]}"; done
printf '%-20s %9d\n' total $(( $(date +%s) - start ))
if [ "${#names[@]}" -ne "$#" ] || [ "$#" -eq 0 ]; then
    echo "stages: ${#names[@]} of $# stages passed"; exit 1
fi
