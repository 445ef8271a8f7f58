#!/usr/bin/env bash
# `make peer`: CharLib in a venv of its own (.venv-peer/), so its pins (numpy<2,
# liberty-parser<0.0.17) never touch vewire's .venv. CharLib imports PySpice without
# declaring it, so PySpice is installed from the registry beside it.
set -euo pipefail
PY=${PY:-python3}
VENV=${PEER_VENV:-.venv-peer}
STAMP=$VENV/.installed
if [ -f "$STAMP" ]; then exit 0; fi
"$PY" -m venv "$VENV"
"$VENV/bin/pip" install -q --upgrade pip
"$VENV/bin/pip" install -q "charlib==1.0.0" "PySpice==1.5"
"$VENV/bin/python" -c "import charlib, PySpice" 
touch "$STAMP"
