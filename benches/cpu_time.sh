# The deck's shell line may start this script through an extra shell, so the
# parent chain is walked up to the ngspice process before its time is read.
pid=$$
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(cut -d' ' -f4 /proc/$pid/stat)
done
awk -v tick="$(getconf CLK_TCK)" '{ printf "ngspice cpu seconds = %.1f\n", ($14 + $15) / tick }' /proc/$pid/stat
