#!/usr/bin/env bash
# Installs what plankstack builds with, when it is missing; does nothing otherwise.
# Debian packages after one apt-get update; Python packages with pip.
set -euo pipefail
apt_pkgs=(cmake g++ make libboost-dev libboost-graph-dev libyaml-cpp-dev)
missing=()
for p in "${apt_pkgs[@]}"; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q 'install ok installed' || missing+=("$p")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "install_deps: apt-get install ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" >/dev/null
fi
py=${PYTHON:-python3}
# module -> pip package; one interpreter start checks them all
read -r -a pip_pkgs <<< "$($py - <<'PY'
import importlib.util
need = {"pytest": "pytest", "xdist": "pytest-xdist", "yaml": "PyYAML", "klayout": "klayout", "numpy": "numpy"}
print(" ".join(pkg for mod, pkg in need.items() if importlib.util.find_spec(mod) is None))
PY
)"
if [ ${#pip_pkgs[@]} -gt 0 ]; then
  echo "install_deps: pip install ${pip_pkgs[*]}"
  $py -m pip install -q "${pip_pkgs[@]}"
fi
for t in magic netgen klayout ngspice openroad sta iverilog vvp yosys cmake; do
  command -v "$t" >/dev/null || { echo "install_deps: $t is not on PATH (it comes with the chip machine image)"; exit 1; }
done
