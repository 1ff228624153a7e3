#!/usr/bin/env bash
# Set-up on a fresh machine: Debian packages the project uses, the Python venv, and a check
# that the sign-off tools and the process kit are there. Exits non-zero on anything missing.
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages used by the flow and the tests (installed only when missing).
apt_need=()
command -v patch  >/dev/null || apt_need+=(patch)
command -v git    >/dev/null || apt_need+=(git)
command -v make   >/dev/null || apt_need+=(make)
dpkg -s tcllib >/dev/null 2>&1 || apt_need+=(tcllib)
command -v iverilog >/dev/null || apt_need+=(iverilog)   # the Verilog models are run by the sim step
if [ ${#apt_need[@]} -gt 0 ]; then
  echo "setup: installing Debian packages: ${apt_need[*]}"
  if [ "$(id -u)" = 0 ]; then
    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${apt_need[@]}"
  else
    sudo apt-get update -qq && sudo DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${apt_need[@]}"
  fi
fi

# Sign-off tools: not Debian packages here; their absence is a failure, never a skip.
missing=()
for t in magic netgen klayout ngspice openroad sta iverilog vvp; do command -v "$t" >/dev/null || missing+=("$t"); done
if [ ${#missing[@]} -gt 0 ]; then echo "setup: FAIL: tools not on PATH: ${missing[*]}" >&2; exit 1; fi
: "${PDK_ROOT:?setup: FAIL: PDK_ROOT is not set}"
[ -d "$PDK_ROOT/${PDK:-sky130A}/libs.tech" ] || { echo "setup: FAIL: kit ${PDK:-sky130A} not under $PDK_ROOT" >&2; exit 1; }

# Python: a venv beside the sources with the packages carecomp imports.
PYBIN=${PYTHON:-python3}
if [ ! -x .venv/bin/python ]; then
  "$PYBIN" -m venv .venv
fi
.venv/bin/python -m pip install -q --disable-pip-version-check -e '.[test]'
.venv/bin/python -c 'import klayout.db, yaml, pytest; print("setup: python", __import__("sys").version.split()[0], "klayout", klayout.db.__version__ if hasattr(klayout.db, "__version__") else "ok")'
