#!/usr/bin/env bash
# How many sign-off runs at a time: one a core, and no more than memory holds. A whole-loop ngspice run
# holds ~3.1 GB, of which ~0.7 GB is touched while it simulates (the rest is the kit's binned model cards,
# copied for every transistor instance and read while the circuit is built); so RAM plus swap, at 3.6 GB
# a run, bounds the count (.ci/run adds a swap file where it can). Prints the number.
set -euo pipefail
cores=$(nproc)
kb=$(awk '/^MemTotal:|^SwapTotal:/{s+=$2} END{print s}' /proc/meminfo)
mem=$(( kb / (36 * 102400) ))
n=$(( mem < cores ? mem : cores ))
echo $(( n < 1 ? 1 : n ))
