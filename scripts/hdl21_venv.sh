#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
venv="$root/.venv-hdl21"
python=/usr/bin/python3.11
packages=(hdl21==7.0.0 ihp-hdl21==7.0.0)

# Keep pip's cache out of HOME, which may be empty or unset.
export PIP_NO_CACHE_DIR=1
export PIP_DISABLE_PIP_VERSION_CHECK=1

# ALREADY INSTALLED
if [ -x "$venv/bin/python" ] && "$venv/bin/python" - "${packages[@]}" <<'PY'
import sys
from importlib.metadata import version, PackageNotFoundError
for pin in sys.argv[1:]:
    name, wanted = pin.split("==")
    try:
        if version(name) != wanted:
            sys.exit(1)
    except PackageNotFoundError:
        sys.exit(1)
PY
then
    exit 0
fi

# CREATE AND INSTALL
"$python" -m venv "$venv"
"$venv/bin/python" -m pip install --quiet "${packages[@]}"
