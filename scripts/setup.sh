#!/usr/bin/env bash
# lapperiod set-up
set -euo pipefail

# check the machine's own tools
missing=0
for tool in signoff ngspice yosys openroad magic; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH" >&2
    missing=1
  fi
done
[ "$missing" -eq 0 ] || exit 1

# install Debian packages
packages=()
command -v make >/dev/null || packages+=(make)
command -v python3 >/dev/null || packages+=(python3)
command -v iverilog >/dev/null || packages+=(iverilog)
if [ "${#packages[@]}" -gt 0 ]; then
  echo "setup: installing ${packages[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${packages[@]}"
fi

# install Python packages
for module in pytest klayout matplotlib; do
  if ! python3 -c "import $module" 2>/dev/null; then
    echo "setup: installing $module"
    python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore "$module"
  fi
done
