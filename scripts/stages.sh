#!/bin/bash
# scripts/stages.sh TARGET... -- run make targets one after another (make test), print the
# time of each as it ends and a table at the end; stops at the first that fails, naming it.
# Exits 0 only if every stage ran and passed.
names=()
times=()
n=0
start=$(date +%s)
for t in "$@"; do
    n=$((n + 1))
    s=$(date +%s)
    echo "==== stage $t ($n of $#)"
    if ! make --no-print-directory "$t"; then
        echo "==== stage $t FAILED after $(( $(date +%s) - s )) s: rerun 'make $t' to see it alone"
        exit 1
    fi
    names+=("$t")
    times+=("$(( $(date +%s) - s ))")
    echo "==== stage $t passed in ${times[$((n - 1))]} s"
done
echo
echo "stage                 time (s)"
for i in "${!names[@]}"; do printf '%-20s %9d\n' "${names[$i]}" "${times[$i]}"; done
printf '%-20s %9d\n' total $(( $(date +%s) - start ))
if [ "${#names[@]}" -ne "$#" ] || [ "$#" -eq 0 ]; then
    echo "stages: ${#names[@]} of $# stages passed"; exit 1
fi
