#!/bin/sh
# user and system time of the process given, as the figure cpu_s
# the fields are counted after the closing parenthesis of the command name, which may hold spaces
stat="/proc/$1/stat"
[ -n "$1" ] && [ -r "$stat" ] || { echo "cpu_time.sh: no process '$1'" >&2; exit 1; }
ticks=$(getconf CLK_TCK) || exit 1
sed 's/.*) //' "$stat" | awk -v ticks="$ticks" '{ printf "cpu_s = %.1f\n", ($12 + $13) / ticks }'
