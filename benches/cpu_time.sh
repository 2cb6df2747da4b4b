#!/bin/sh
# CPU time of the calling ngspice
pid=$$
while [ "$pid" -gt 1 ]; do
    name=$(cat /proc/$pid/comm)
    if [ "$name" = ngspice ]; then
        ticks=$(getconf CLK_TCK)
        awk -v ticks="$ticks" '{ sub(/^.*\) /, ""); printf "cpu_s = %.1f\n", ($12 + $13) / ticks }' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{ sub(/^.*\) /, ""); print $2 }' /proc/$pid/stat)
done
echo "cpu_time: no ngspice above this shell" >&2
exit 1
