#!/usr/bin/env bash
# Run one block deck by hand at one corner, in a run folder of its own, one ngspice thread.
#   benches/unit.sh DECK [CORNER] [RUNDIR] [NAME=VALUE ...]
# NAME=VALUE pairs become .param lines after the deck's own (the last .param wins).
# The deck has no models of its own; this puts the corner's header (model/corner.py) in front of it
# and the cells it names are .included by the deck itself. The log is RUNDIR/run.log.
set -euo pipefail
deck=$(realpath "$1"); corner=${2:-tt_025C_1v80}
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${3:-$root/build/unit/$(basename "$deck" .sp)-$corner}
shift $(( $# < 3 ? $# : 3 ))
params=""; for p in "$@"; do params+=".param $p"$'\n'; done
mkdir -p "$dir"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n' > "$dir/.spiceinit"
{ head -n 1 "$deck"; python3 "$root/model/corner.py" "$corner"; tail -n +2 "$deck" | sed "s#\$ROOT#$root#g" | grep -vi '^\.end *$'; printf '%s.end\n' "$params"; } > "$dir/deck.sp"
cd "$dir"
SPICE_USERINIT_DIR="$dir" ngspice -b deck.sp > run.log 2>&1 || { tail -n 30 run.log; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' run.log; then grep -E '^(Error|ERROR)|Timestep too small|aborted' run.log | head; exit 1; fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true
