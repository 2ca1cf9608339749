#!/usr/bin/env bash
# Make a venv: the required packages, then the Hdl21 path as an optional step of its own.
# tools/venv.sh [--check] PYTHON VENV. Remade when PYTHON is not the one that made it, or when its install did
# not finish. With --check, only exits 0 where the venv is up to date and 1 where it would be remade.
set -euo pipefail
check=no
if [ "${1:-}" = "--check" ]; then check=yes; shift; fi
[ "$#" -eq 2 ] || { echo "usage: tools/venv.sh [--check] PYTHON VENV" >&2; exit 2; }
python="$1"
venv="$2"
[ -n "$venv" ] && [ "$venv" != "/" ] || { echo "venv: no venv folder given" >&2; exit 2; }

# The Python asked for, by its real path and version
id="$("$python" -c 'import os, sys; print(os.path.realpath(sys.executable), sys.version.split()[0])')" \
    || { echo "venv: $python does not run" >&2; exit 2; }

# Up to date
done_stamp="$venv/.done"
if [ -f "$done_stamp" ] && [ "$(cat "$venv/.python" 2>/dev/null)" = "$id" ] \
    && [ "$done_stamp" -nt requirements.txt ] && [ "$done_stamp" -nt requirements-hdl21.txt ] \
    && [ "$done_stamp" -nt pyproject.toml ]; then
    exit 0
fi
[ "$check" = no ] || exit 1

# Required packages
echo "venv: making $venv with $id"
rm -rf "$venv"
"$python" -m venv "$venv"
"$venv/bin/python" -m pip install --no-cache-dir -q -r requirements.txt
"$venv/bin/python" -m pip install --no-cache-dir -q --no-deps -e .

# Hdl21 path, optional
note="$venv/hdl21-install.txt"
if log="$("$venv/bin/python" -m pip install --no-cache-dir -q -r requirements-hdl21.txt 2>&1)"; then
    echo "installed from requirements-hdl21.txt" > "$note"
    echo "venv: hdl21 installed; netlists take the hdl21 path"
else
    reason="$(printf '%s\n' "$log" | grep '^ERROR' | tail -n1 || printf '%s\n' "$log" | grep -v '^\s*$' | tail -n1)"
    echo "failed: ${reason:-pip exited non-zero with no output}" > "$note"
    echo "venv: hdl21 does not install (${reason:-no output}); netlists take the plain path"
fi
echo "$id" > "$venv/.python"
touch "$done_stamp"
