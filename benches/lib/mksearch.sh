#!/bin/sh
# mksearch.sh ROOT T: write search.cir in the run folder, the second circuit of a whole-loop bench (loop, pullin,
# period): the line alone, as the loop holds it, on which benches/lib/search.ctl runs the band search and the
# start trials (design review RL-6). The deck sources it from its .control section, so the search runs in the
# same ngspice run as the whole loop, on the corner's own models and cells:
#  - the run deck's model header: its lines after the title, up to the first that is the bench's own (signoff's
#    run.sp: up to ".include cells.spice"; benches/unit.sh's deck.sp: up to the deck's first comment line), so
#    models, temperature, vdd and the corner's parameters are the run's;
#  - the cells: signoff's cells.spice where there is one (signoff's copies come first, and ngspice keeps a
#    subcircuit's first definition), then ROOT/cells/amrift.spice for the levels above them (vcdl);
#  - benches/lib/lineload.spice and benches/lib/searchnet.inc, with T.
root=$1
period=${2:-5e-9}
deck=run.sp
[ -f "$deck" ] || deck=deck.sp
if [ ! -f "$deck" ]; then echo "Error: mksearch.sh: no run deck (run.sp or deck.sp) in $(pwd)"; exit 1; fi
{
  echo "Amrift search circuit: the line alone (benches/lib/searchnet.inc)"
  awk 'NR == 1 { next } /^\.include +"?cells\.spice/ || !/^\./ { exit } { print }' "$deck"
  [ -f cells.spice ] && echo ".include cells.spice"
  echo ".include $root/cells/amrift.spice"
  echo ".include $root/benches/lib/lineload.spice"
  echo ".param T=$period"
  echo ".include $root/benches/lib/searchnet.inc"
  echo ".options method=trap klu"
  echo ".end"
} > search.cir
