#!/usr/bin/env bash
# system packages, python venv and the xschem user folder, on a fresh machine
set -euo pipefail
cd "$(dirname "$0")/.."

missing=()
for tool in make patch rsync git; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# the kit's simulators and the sign-off command come with the machine image
for tool in xschem ngspice signoff python3 yosys iverilog magic openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: FLOW_HOME does not name the stock OpenROAD flow" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: ihp-sg13g2 not found under PDK_ROOT" >&2; exit 1; }

mkdir -p "$HOME/.xschem"
if [ ! -f build/venv/.done ] || [ requirements.txt -nt build/venv/.done ]; then
  python3 -m venv build/venv
  build/venv/bin/pip install -q -r requirements.txt
  touch build/venv/.done
fi
