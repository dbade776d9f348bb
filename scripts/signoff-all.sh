#!/usr/bin/env bash
# Runs signoff whole on every configuration in signoff/ at once, then prints the pending list.
# The configurations run side by side, because the modulator's whole-circuit runs set the
# wall time and the drawn integrator's checks fit beside them.
set -u
mkdir -p build
start=$(date +%s)
names=()
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    names+=("$name")
    (
        begin=$(date +%s)
        signoff run "$config" > "build/signoff-$name.log" 2>&1
        code=$?
        echo "signoff run $config: $(( $(date +%s) - begin )) s wall time, exit $code" >> "build/signoff-$name.log"
        exit $code
    ) &
done
wait

status=0
for name in "${names[@]}"; do
    echo "== signoff/$name.toml"
    cat "build/signoff-$name.log"
    code=$(tail -n 1 "build/signoff-$name.log" | sed -n 's/.*exit \([0-9]*\)$/\1/p')
    verdict=$(tail -n 2 "build/signoff-$name.log" | head -n 1)
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) status=1 ;;
    esac
    [ "${code:-1}" = 0 ] || status=1
done
# CPU of every finished child, ngspice and the layout tools included, from the shell's own count
times > build/signoff-times.txt
cpu=$(tail -n 1 build/signoff-times.txt | awk '{ for (i = 1; i <= 2; i++) { split($i, part, "m"); sum += part[1] * 60 + part[2] } } END { printf "%.1f", sum / 60 }')
echo "sign-off wall time: $(( $(date +%s) - start )) s for ${#names[@]} configurations, ${cpu} CPU-minutes (user and system time of its children)"
echo "== signoff/pending"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending is missing"; status=1; fi
exit $status
