#!/usr/bin/env bash
# Runs signoff whole on every configuration in signoff/, then prints the pending list.
set -u
mkdir -p build
status=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    start=$(date +%s)
    signoff run "$config" 2>&1 | tee "build/signoff-$name.log"
    code=${PIPESTATUS[0]}
    echo "signoff run $config: $(( $(date +%s) - start )) s wall time, exit $code"
    verdict=$(tail -n 1 "build/signoff-$name.log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) status=1 ;;
    esac
    [ "$code" -eq 0 ] || status=1
done
echo "== signoff/pending"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending is missing"; status=1; fi
exit $status
