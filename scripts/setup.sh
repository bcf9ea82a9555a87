#!/usr/bin/env bash
# tools and packages that the build, the benches and the tests need; installs the Python packages that are missing
set -uo pipefail

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
PYTHON_EXE="${PYTHON_EXE:-/opt/eda/bin/python3}"
missing=0

# tools that come with the machine
for tool in ngspice xschem iverilog vvp magic klayout openroad yosys signoff python3; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH; the project needs it and cannot install it" >&2
        missing=1
    fi
done
if [ ! -f /usr/local/lib/ngspice/ivlng.so ]; then
    echo "setup: ngspice's Icarus bridge /usr/local/lib/ngspice/ivlng.so is missing; the macro benches co-simulate the sequencer through it" >&2
    missing=1
fi
if [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" ] || [ ! -f "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" ]; then
    echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT=$PDK_ROOT (set PDK_ROOT to the folder that holds ihp-sg13g2)" >&2
    missing=1
fi
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
    echo "setup: the OpenROAD flow is not in FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}; the sequencer's flow needs it" >&2
    missing=1
fi
if ! "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null; then
    echo "setup: $PYTHON_EXE has no klayout module; set PYTHON_EXE to a Python that has it" >&2
    missing=1
fi

# python packages from PyPI
for package in "$@"; do
    if ! python3 -c "import $package" 2>/dev/null; then
        echo "setup: installing $package from PyPI for $(command -v python3)"
        if ! python3 -m pip install -q "$package"; then
            echo "setup: could not install $package; install it with 'python3 -m pip install $package'" >&2
            missing=1
        fi
    fi
done

[ "$missing" = 0 ] || { echo "setup: stopped, see the lines above" >&2; exit 1; }
