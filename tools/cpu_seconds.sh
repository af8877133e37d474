#!/bin/sh
# Prints "cpu_s = N", the CPU seconds (user + system) that the calling ngspice process has used so far; the
# decks call it through `shell` at their end, and tools/runs_table.py sums it per bench.
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{print $4}' "/proc/$pid/stat")
  case "$(cat "/proc/$pid/comm")" in ngspice*) break;; esac
done
[ "$pid" -gt 1 ] || { echo "cpu_seconds.sh: no ngspice process above this shell" >&2; exit 1; }
awk -v hz="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($14 + $15) / hz}' "/proc/$pid/stat"
