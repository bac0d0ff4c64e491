#!/bin/sh
# Install what the flow needs and can take from Debian, and stop on what it can't.
set -e

missing=""
for pkg in tcl make; do
    dpkg -s "$pkg" >/dev/null 2>&1 || missing="$missing $pkg"
done
if [ -n "$missing" ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q $missing
fi

# EDA tools of the machine, which Debian does not carry at these versions
status=0
for tool in tclsh magic ngspice xschem netgen klayout signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "install: $tool is not on PATH" >&2
        status=1
    fi
done
python="${PYTHON_EXE:-python3}"
if ! "$python" -c 'import klayout.db' >/dev/null 2>&1; then
    echo "install: $python has no klayout module (set PYTHON_EXE)" >&2
    status=1
fi
if ! "$python" -c 'import numpy' >/dev/null 2>&1; then
    "$python" -m pip install -q numpy || { echo "install: $python has no NumPy" >&2; status=1; }
fi
if [ -z "$PDK_ROOT" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "install: PDK_ROOT does not hold sky130A" >&2
    status=1
fi
exit $status
