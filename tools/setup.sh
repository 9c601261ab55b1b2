#!/usr/bin/env bash
# Install what rerow needs and make .venv
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

# environment
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# The image's tools live in /usr/local/bin, which a bare environment may lack. Relative entries
# are dropped, because bash makes up a PATH with "." in it when none is set.
search=
IFS=: read -ra entries <<< "${PATH:-}"
for directory in "${entries[@]}" /usr/local/bin /usr/bin /bin; do
    if [[ $directory == /* && ":$search:" != *":$directory:"* ]]; then
        search=${search:+$search:}$directory
    fi
done
export PATH=$search

debian_packages=(ca-certificates git make patch python3 python3-venv)
image_tools=(signoff klayout magic netgen ngspice openroad yosys sta iverilog)
python=/usr/bin/python3

# Debian packages
missing=()
for package in "${debian_packages[@]}"; do
    status=$(dpkg-query -W -f '${db:Status-Status}' "$package" 2>/dev/null || true)
    [[ $status == installed ]] || missing+=("$package")
done
if (( ${#missing[@]} )); then
    if (( EUID != 0 )); then
        echo "setup: Debian packages missing (${missing[*]}), and only root can install them" >&2
        exit 1
    fi
    echo "setup: installing ${missing[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get -q update </dev/null
    apt-get -q -o Dpkg::Use-Pty=0 install -y --no-install-recommends "${missing[@]}" </dev/null
fi

# tools of the machine image
# These are built into the image and no registry serves them, so we only check that they are there.
absent=()
for tool in "${image_tools[@]}"; do
    command -v "$tool" >/dev/null || absent+=("$tool")
done
if (( ${#absent[@]} )); then
    echo "setup: not found on PATH: ${absent[*]}" >&2
    echo "setup: these come with the machine image and are not installed here; PATH is $PATH" >&2
    exit 1
fi
if [[ ! -f $FLOW_HOME/Makefile ]]; then
    echo "setup: no OpenROAD-flow-scripts under FLOW_HOME=$FLOW_HOME" >&2
    exit 1
fi
if [[ ! -d $PDK_ROOT/sky130A/libs.tech ]]; then
    echo "setup: no sky130A kit under PDK_ROOT=$PDK_ROOT" >&2
    exit 1
fi

# virtual environment
stamp=.venv/setup-stamp
wanted="$("$python" --version) $(sha256sum requirements.txt | cut -d ' ' -f 1)"
if [[ -f $stamp && $(<"$stamp") == "$wanted" ]] && .venv/bin/python -c 'import klayout.db, pytest' 2>/dev/null; then
    echo "setup: .venv is up to date"
    exit 0
fi

echo "setup: making .venv with $("$python" --version)"
rm -f "$stamp"
"$python" -m venv --clear .venv

# pip keeps no cache here, to avoid writing outside the project when HOME is empty or temporary.
.venv/bin/python -m pip install --quiet --no-input --no-cache-dir --disable-pip-version-check -r requirements.txt </dev/null
.venv/bin/python -m pip check --disable-pip-version-check
.venv/bin/python -c 'import klayout.db, pytest'

echo "$wanted" > "$stamp"
echo "setup: .venv ready ($(.venv/bin/python -m pip freeze --disable-pip-version-check | paste -sd ' '))"
