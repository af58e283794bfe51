#!/bin/sh
# cputime.sh NAME: print the CPU seconds (user + system) and the wall seconds of the ngspice run that calls it
# through its shell command, as the figures NAME_cpu_s and NAME_wall_s (the README's bench times).
p=$$
while [ -n "$p" ] && [ "$p" != 1 ]; do
  [ "$(ps -o comm= -p "$p")" = ngspice ] && break
  p=$(ps -o ppid= -p "$p" | tr -d ' ')
done
cpu=$(ps -o times= -p "$p" | tr -d ' ')
wall=$(ps -o etimes= -p "$p" | tr -d ' ')
echo "${1:-run}_cpu_s = ${cpu:-0}"
echo "${1:-run}_wall_s = ${wall:-0}"
