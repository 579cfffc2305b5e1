#!/usr/bin/env bash
# The machine's preconditions (README "Before you start"): what no package registry serves and the machine
# provides. One line per missing tool or kit, then exit 2; silent and 0 when all are there.
#   PYTHON     the interpreter the venv is built from (the Makefile's choice; must be 3.11 or newer)
#   PDK_ROOT   folder holding ihp-sg13g2;  FLOW_HOME  OpenROAD-flow-scripts' flow/ folder
set -u
ok=1
missing() { echo "error: $*"; ok=0; }

for tool in magic klayout ngspice openroad sta yosys iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || missing "required tool '$tool' not found on PATH"
done
if command -v ngspice >/dev/null 2>&1; then
  v=$(ngspice --version 2>/dev/null | sed -n 's/.*ngspice-\([0-9][0-9]*\).*/\1/p' | head -n 1)
  { [ -n "$v" ] && [ "$v" -ge 45 ]; } || missing "ngspice 45 or newer needed (found: ${v:-no version})"
fi
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || \
  missing "OpenROAD-flow-scripts not found: \$FLOW_HOME (${FLOW_HOME:-unset}) has no platforms/ihp-sg13g2"
kit="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"
[ -d "$kit/libs.tech" ] || missing "IHP SG13G2 kit not found at $kit (set PDK_ROOT to the folder holding ihp-sg13g2)"
if [ -z "${PYTHON:-}" ]; then
  missing "no Python 3.11 or newer found (tried python3, python3.11; set PYTHON=...)"
elif ! "$PYTHON" -c 'import sys, venv; sys.exit(sys.version_info < (3, 11))' >/dev/null 2>&1; then
  missing "$PYTHON is not Python 3.11 or newer with the venv module"
fi
[ "$ok" = 1 ] || exit 2
