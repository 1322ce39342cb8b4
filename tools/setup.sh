#!/usr/bin/env bash
# Installs what the project needs and checks the EDA tools that come with the machine.
set -euo pipefail

missing=()
for package in make python3; do
  command -v "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# The sign-off command, ngspice and the SKY130 kit are part of the machine image
# and can't be installed from a registry.
status=0
for tool in signoff ngspice; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH" >&2
    status=1
  fi
done
if [ ! -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
  echo "setup: the SKY130 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
  status=1
fi
exit $status
