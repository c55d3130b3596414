#!/usr/bin/env bash
# packages the benches and tests import; the EDA tools come with the machine
set -euo pipefail
cd "$(dirname "$0")/.."

missing=()
for tool in make rsync patch; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

for tool in ngspice signoff iverilog vvp verilator yosys; do
  command -v "$tool" >/dev/null || { echo "install: $tool is not on PATH" >&2; exit 1; }
done
for tool in openroad klayout; do
  command -v "$tool" >/dev/null || { echo "install: $tool is not on PATH (the OpenROAD flow needs it)" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "install: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "install: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }

python3 -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
mkdir -p build
