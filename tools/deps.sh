#!/usr/bin/env bash
# Installs what the project uses and the machine lacks; checks the EDA tools, never replaces them.
set -euo pipefail
need_apt=()
command -v make   >/dev/null || need_apt+=(make)
command -v tclsh  >/dev/null || need_apt+=(tcl)
command -v awk    >/dev/null || need_apt+=(gawk)
command -v diff   >/dev/null || need_apt+=(diffutils)
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "deps: installing ${need_apt[*]}"
  sudo=; [ "$(id -u)" = 0 ] || sudo=sudo
  $sudo apt-get update -q && $sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${need_apt[@]}"
fi
missing=0
for t in ngspice iverilog vvp verilator signoff klayout magic netgen openroad yosys python3; do
  command -v "$t" >/dev/null || { echo "deps: $t is not on PATH (the machine's EDA tools: see README, Tools)" >&2; missing=1; }
done
ngspice_lib=$(dirname "$(dirname "$(command -v ngspice)")")/lib/ngspice
[ -f "$ngspice_lib/ivlng.vpi" ] || [ -f /usr/local/lib/ngspice/ivlng.vpi ] || { echo "deps: ngspice's Icarus bridge (ivlng.vpi) is missing" >&2; missing=1; }
${PYTHON_EXE:-python3} -c 'import klayout.db' 2>/dev/null || { echo "deps: ${PYTHON_EXE:-python3} has no klayout module" >&2; missing=1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "deps: PDK_ROOT does not hold ihp-sg13g2" >&2; missing=1; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "deps: FLOW_HOME does not hold the ORFS platform ihp-sg13g2" >&2; missing=1; }
exit $missing
