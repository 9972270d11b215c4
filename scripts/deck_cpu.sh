#!/bin/sh
pid=$PPID
for level in 1 2 3; do
  [ "$(cat /proc/$pid/comm)" = ngspice ] && break
  pid=$(cut -d ' ' -f 4 /proc/$pid/stat)
done
[ "$(cat /proc/$pid/comm)" = ngspice ] || { echo "deck_cpu: no ngspice above this shell" >&2; exit 1; }
awk -v ticks="$(getconf CLK_TCK)" '{ printf "\ncpu_minutes = %.2f\n", ($14 + $15 + $16 + $17) / ticks / 60 }' /proc/$pid/stat
