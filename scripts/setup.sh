#!/usr/bin/env bash
# Installs what the build and the tests use, and checks the tools that come with the machine.
set -euo pipefail

export DEBIAN_FRONTEND=noninteractive
missing=()
for package in make rsync; do
  command -v "$package" >/dev/null || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" >/dev/null
fi

python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
  -r "$(dirname "$0")/../requirements.txt"

# These come with the machine image: no registry serves these builds
for tool in ngspice xschem iverilog magic yosys openroad klayout signoff; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
[ -d "$PDK_ROOT/sky130A" ] || { echo "error: PDK_ROOT=$PDK_ROOT holds no sky130A" >&2; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "error: FLOW_HOME=${FLOW_HOME:-} holds no OpenROAD-flow-scripts" >&2; exit 1; }
