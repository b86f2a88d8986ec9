#!/bin/bash
# scripts/stages.sh TARGET... -- run make targets one after another (make test), print the
# time of each as it ends and a table at the end; stops at the first that fails, naming it.
set -u
declare -a names times
start=$(date +%s)
for t in "$@"; do
    s=$(date +%s)
    echo "==== stage $t ($(( ${#names[@]} + 1 )) of $#)"
    if ! make --no-print-directory "$t"; then
        echo "==== stage $t FAILED after $(( $(date +%s) - s )) s: rerun 'make $t' to see it alone"
        exit 1
    fi
    names+=("$t"); times+=($(( $(date +%s) - s )))
    echo "==== stage $t passed in ${times[-1]} s"
done
echo
echo "stage                 time (s)"
for i in "${!names[@]}"; do printf '%-20s %9d\n' "${names[$i]}" "${times[$i]}"; done
printf '%-20s %9d\n' total $(( $(date +%s) - start ))
