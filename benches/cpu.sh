#!/bin/sh
# The deck's CPU time: user + system time (rusage) of the ngspice process that runs this
# script, printed as "cpu_s = N". A deck calls it as the last line of its .control:
#     shell sh $ROOT/benches/cpu.sh
# (signoff writes the project's root in place of $ROOT). ngspice's own "Total analysis
# time" is an elapsed time, which a shared core inflates; this is the process's own count.
pid=$PPID
# system() runs `sh -c LINE`, whose parent is ngspice; if a shell stands between, climb one
case "$(cat /proc/$pid/comm)" in
  ngspice*) ;;
  *) pid=$(awk '{sub(/^.*\) /, ""); print $2}' /proc/$pid/stat) ;;
esac
case "$(cat /proc/$pid/comm)" in
  ngspice*) ;;
  *) echo "cpu.sh: no ngspice process above this shell" >&2; exit 1 ;;
esac
# /proc/PID/stat after the command name: field 12 is utime, 13 stime, in clock ticks
awk -v t="$(getconf CLK_TCK)" '{sub(/^.*\) /, ""); printf "\ncpu_s = %.1f\n", ($12 + $13) / t}' /proc/$pid/stat
