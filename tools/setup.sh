#!/usr/bin/env bash
# Checks the EDA tools that come with the machine; .ci/run installs make itself.
set -euo pipefail

# The sign-off command, ngspice and the SKY130 kit are part of the machine image
# and can't be installed from a registry.
status=0
for tool in signoff ngspice openvaf; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH" >&2
    status=1
  fi
done
if [ ! -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
  echo "setup: the SKY130 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
  status=1
fi

# the datasheet's plots and their tests draw with matplotlib
if ! python3 -c "import matplotlib" >/dev/null 2>&1; then
  python3 -m pip install --quiet matplotlib || status=1
fi
exit $status
