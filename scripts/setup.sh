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

python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
