#!/usr/bin/env bash
set -euo pipefail

# debian packages for any tool this machine lacks; signoff itself comes with the machine
declare -A package=([ngspice]=ngspice [iverilog]=iverilog [verilator]=verilator [yosys]=yosys [make]=make)
missing=()
for tool in "${!package[@]}"; do
  command -v "$tool" >/dev/null || missing+=("${package[$tool]}")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi
if ! command -v signoff >/dev/null; then
  echo "setup: the signoff command is not installed on this machine" >&2
  exit 1
fi

# the layout tools and the OpenROAD flow come with the machine too, not from Debian
for tool in klayout openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed on this machine" >&2; exit 1; }
done
if [ ! -f "${FLOW_HOME:-/nonexistent}/Makefile" ]; then
  echo "setup: FLOW_HOME does not name the OpenROAD flow" >&2
  exit 1
fi

python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
