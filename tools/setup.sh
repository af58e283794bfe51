#!/usr/bin/env bash
# Set up what the project's make targets use: Debian packages where missing, and a venv with the
# pip packages of tools/requirements.txt. Runs with an empty HOME (pip's cache goes to the venv).
set -euo pipefail
cd "$(dirname "$0")/.."
need=()
# ngspice runs the decks; iverilog runs the logic's cocotb bench and the model's logic; verilator
# lint and read the logic (tests/run.py)
for tool in ngspice python3 make iverilog verilator yosys; do command -v "$tool" >/dev/null || need+=("$tool"); done
command -v signoff >/dev/null || { echo "setup: the sign-off command 'signoff' is not on PATH" >&2; exit 1; }
if ((${#need[@]})); then
  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need[@]}"
fi
python3 -m venv .venv
PIP_CACHE_DIR=$PWD/.venv/cache .venv/bin/pip install -q --disable-pip-version-check -r tools/requirements.txt
