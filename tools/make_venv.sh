#!/usr/bin/env bash
# ==============================================================================
# make_venv.sh             Python environment from the pinned packages
# ==============================================================================
set -euo pipefail

folder=$1
requirements=$2

# interpreter
python=""
for candidate in /root/.pyenv/versions/3.11.7/bin/python3 python3.11 python3; do
  if command -v "$candidate" >/dev/null 2>&1 &&
     "$candidate" -c 'import sys, venv; sys.exit(sys.version_info < (3, 11))' 2>/dev/null; then
    python=$(command -v "$candidate")
    break
  fi
done
if [ -z "$python" ]; then
  echo "make_venv.sh: no Python 3.11 or newer with venv" >&2
  exit 1
fi

rm -rf "$folder"
"$python" -m venv "$folder"
"$folder/bin/python" -m pip install --quiet --no-cache-dir --disable-pip-version-check -r "$requirements"
