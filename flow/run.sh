#!/usr/bin/env bash
# Command bench `flow`: the trim search through the stock ORFS flow (ihp-sg13g2), then OpenSTA on
# the routed block, one corner loaded at a time. Prints setup_slack_ns, hold_slack_ns (the worse
# of slow and fast), violations (routing DRC), cells, flops, area_um2 and flow_s (wall time of the
# flow); per corner also the clocked paths' slack and the fastest clock they meet
# (clk_setup_slack_ns_slow, clk_min_period_ns_slow and so on).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build}
mkdir -p "$out"
out=$(cd "$out" && pwd)  # ORFS runs in $FLOW_HOME: a relative folder would land there
work=$out/flow
platform=ihp-sg13g2
results=$work/results/$platform/astartrim_sar/base
reports=$work/reports/$platform/astartrim_sar/base
logs=$work/logs/$platform/astartrim_sar/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" ROOT="$root")

# the whole flow from the RTL, afresh
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: ORFS failed, see $work/flow.log"; exit 1; }
echo "flow_s = $(( $(date +%s) - start ))"

for f in 6_final.odb 6_final.v 6_final.spef; do
  test -s "$results/$f" || { echo "flow: $results/$f missing"; exit 1; }
done

# slack, one corner loaded at a time
lib=$FLOW_HOME/platforms/$platform/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init "$root/flow/report.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log"; echo "flow: OpenSTA failed at $corner"; exit 1; }
  grep -q '^setup_slack_ns ' "$work/sta_$corner.log" || { echo "flow: no slack at $corner"; exit 1; }
  sed -n 's/^\(setup_slack_ns\|hold_slack_ns\|clk_setup_slack_ns\|clk_min_period_ns\|cells\|flops\|area_um2\|cell_area_um2\|unconstrained\) /\1_'$corner' /p' "$work/sta_$corner.log"
done
python3 - "$work" <<'PY'
import re, sys
work = sys.argv[1]
def figure(corner, name):
    for line in open(f"{work}/sta_{corner}.log"):
        m = re.match(rf"^{name} = (\S+)$", line)
        if m:
            return float(m.group(1))
    sys.exit(f"flow: {name} missing at {corner}")
for name in ("setup_slack_ns", "hold_slack_ns"):
    print(f"{name} = {min(figure(c, name) for c in ('slow', 'fast')):.3f}")
for name in ("cells", "flops", "area_um2", "cell_area_um2"):
    print(f"{name} = {figure('slow', name):g}")
PY

# routing DRC: the detailed router's count of the last iteration
drc=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -1 | grep -oE '[0-9]+$' || true)
test -n "$drc" || { echo "flow: no violation count in $logs/5_2_route.log"; exit 1; }
echo "violations = $drc"

# the committed gate-level SPICE against this run's routed netlist (make gates writes it)
python3 "$root/flow/gates_to_spice.py" "$results/6_final.v" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" "$results/6_final.spef" \
  "$work/astartrim_sar_gates.spice"
if diff -q "$work/astartrim_sar_gates.spice" "$root/flow/astartrim_sar_gates.spice" > /dev/null; then
  echo "gates_differ = 0"
else
  echo "gates_differ = 1"
fi

# the routed netlist against the RTL, both around the channel model in Icarus, under the kit's
# cell models (a run-time copy without their timing)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
python3 "$root/flow/cells_for_icarus.py" "$cells/sg13g2_stdcell.v" "$work/cells_icarus.v"
sed 's/^module astartrim_sar\b/module astartrim_sar_gates/' "$results/6_final.v" > "$work/gates.v"
grep -q '^module astartrim_sar_gates' "$work/gates.v" || { echo "flow: no module astartrim_sar in 6_final.v"; exit 1; }
iverilog -g2012 -o "$work/tb_gates.vvp" "$root/rtl/astartrim_sar.sv" "$root/model/astartrim_model.sv" \
  "$work/gates.v" "$work/cells_icarus.v" "$cells/sg13g2_udp.v" "$root/benches/logic/tb_gates.sv" \
  > "$work/tb_gates.compile.log" 2>&1 || { cat "$work/tb_gates.compile.log"; echo "flow: the gate-level bench did not compile"; exit 1; }
checks=0
mismatches=0
for vos in -20 -16.5 -7.1 -0.2 0.2 2.2 9.7 16.2 20; do
  log=$work/tb_gates_$vos.log
  vvp -n "$work/tb_gates.vvp" +vos_mv="$vos" +dt_ns=2 > "$log" 2>&1 || { cat "$log"; echo "flow: the gate-level run at $vos mV failed"; exit 1; }
  c=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log")
  m=$(sed -n 's/^mismatches = \([0-9][0-9]*\)$/\1/p' "$log")
  if [ -z "$c" ] || [ -z "$m" ]; then cat "$log"; echo "flow: the gate-level run at $vos mV printed no totals"; exit 1; fi
  grep -E '^(MISMATCH|offset )' "$log" | head -5
  checks=$((checks + c))
  mismatches=$((mismatches + m))
done
echo "gates_checks = $checks"
echo "gates_mismatches = $mismatches"
