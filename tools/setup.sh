#!/usr/bin/env bash
# Installs what the project takes from Debian and checks the tools of the machine image
set -euo pipefail

python=${PYTHON:-/usr/bin/python3}
status=0

# Debian packages
missing=()
command -v make >/dev/null 2>&1 || missing+=(make)
command -v patch >/dev/null 2>&1 || missing+=(patch)
"$python" -c "import numpy" >/dev/null 2>&1 || missing+=(python3-numpy)
"$python" -c "import matplotlib" >/dev/null 2>&1 || missing+=(python3-matplotlib)
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  if [ "$(id -u)" -ne 0 ] || ! command -v apt-get >/dev/null 2>&1; then
    echo "setup: apt-get as root is needed for ${missing[*]}" >&2
    exit 1
  fi
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" >/dev/null
fi

# Debian's python3-* packages serve /usr/bin/python3 alone, so another interpreter
# given as PYTHON must bring its own.
for module in numpy matplotlib; do
  if ! "$python" -c "import $module" >/dev/null 2>&1; then
    echo "setup: $python has no $module" >&2
    status=1
  fi
done

# The command benches run python3 from PATH.
if ! python3 -c "import numpy" >/dev/null 2>&1; then
  echo "setup: python3 on PATH ($(command -v python3 || echo none)) has no numpy" >&2
  status=1
fi

# The sign-off command, the simulators, the layout tools and the SKY130 kit are
# part of the machine image and can't be installed from a registry.
for tool in signoff ngspice openvaf magic netgen klayout iverilog vvp yosys openroad; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH" >&2
    status=1
  fi
done
if [ ! -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
  echo "setup: the SKY130 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
  status=1
fi
if [ ! -f /usr/local/lib/ngspice/ivlng.so ]; then
  echo "setup: ngspice has no Icarus co-simulation library (ivlng.so)" >&2
  status=1
fi
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
  echo "setup: the OpenROAD flow is not at ${FLOW_HOME:-/opt/orfs/flow}" >&2
  status=1
fi
exit $status
