#!/bin/sh
# ============================================================================
# cpu_seconds.sh    CPU time of the calling ngspice process
# ============================================================================

# ngspice's own rusage times are wall-clock, so a deck calls this from its
# control section and the time comes from the kernel's accounting instead.
pid=$PPID
while [ "$pid" -gt 1 ]; do
    case $(cat /proc/$pid/comm) in
        ngspice*) break ;;
    esac
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "error: cpu_seconds.sh was not called from ngspice" >&2
    exit 1
fi
awk -v ticks="$(getconf CLK_TCK)" '{printf "cpu_s = %.1f\n", ($14 + $15) / ticks}' /proc/$pid/stat
