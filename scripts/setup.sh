#!/usr/bin/env bash
# Set up the kit: check the EDA tools on PATH, make .venv with the pinned Python packages.
# Works with an empty HOME.  EDA tools are the machine's own builds (ngspice 45, OpenSTA,
# OpenROAD, Yosys); Debian serves only ngspice 44.2, so they are checked, not installed.
set -euo pipefail
cd "$(dirname "$0")/.."
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1

missing=()
for tool in ngspice sta openroad yosys; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: not on PATH: ${missing[*]} (the kit needs ngspice 45, OpenSTA, OpenROAD, Yosys)" >&2
  exit 1
fi
ngspice -v 2>/dev/null | grep -q "ngspice-45" || { echo "setup: ngspice is not version 45" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }

py=${PYTHON:-python3}
if ! "$py" -c "import venv, ensurepip" 2>/dev/null; then
  apt-get update -qq && apt-get install -y -qq python3-venv >/dev/null
  py=/usr/bin/python3
fi
if [ ! -x .venv/bin/python ] || ! .venv/bin/pip install -q -r requirements.txt; then
  rm -rf .venv
  "$py" -m venv .venv
  .venv/bin/pip install -q -r requirements.txt
fi
# the `urcouplingreduce` command (pyproject.toml), the package where it lies in the repository
.venv/bin/pip install -q --no-build-isolation --no-deps -e .
.venv/bin/python -c "import numpy, scipy, matplotlib, pytest, tqdm; print('setup: numpy', numpy.__version__, 'scipy', scipy.__version__, 'matplotlib', matplotlib.__version__, 'tqdm', tqdm.__version__, 'pytest', pytest.__version__)"
.venv/bin/urcouplingreduce --version
