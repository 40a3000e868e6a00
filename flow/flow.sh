#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?must be the flow folder of OpenROAD-flow-scripts}"

# Yosys's abc can hang under a long TMPDIR when TERM is unset, as under signoff
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

# routing hooks
# The platform's tracks miss the cells' grid, so they are redrawn at the site
# width (0.48 um) and a ninth of the row height (0.42 um). The layer
# adjustment is raised from the platform's 0.05 to 0.3, which spreads the
# global routes and spares the detailed router.
cat > "$work/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF
cat > "$work/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# stock flow, RTL to GDS
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/duitune/base
reports=$work/reports/ihp-sg13g2/duitune/base
for file in 6_final.odb 6_final.gds 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || { echo "flow.sh: $results/$file is missing" >&2; exit 1; }
done

# timing, one corner loaded at a time as at sign-off
cat > "$work/corner.tcl" <<'EOF'
read_db $::env(RESULTS)/6_final.odb
foreach lib $::env(LIBS) { read_liberty $lib }
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set gate [[ord::get_db_block] findInst clock_gate]
if { $gate == "NULL" || [[$gate getMaster] getName] != "sg13g2_lgcp_1" } {
  puts stderr "clock_gate is no longer the kit's sg13g2_lgcp_1"
  exit 1
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) libs=$platform/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$platform/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS=$results LIBS=$libs openroad -no_init -exit "$work/corner.tcl" \
    > "$reports/6_sta_$corner.rpt" 2>&1 || { cat "$reports/6_sta_$corner.rpt" >&2; exit 1; }
done

# DRC and antennas of the final layout
cat > "$work/layout.tcl" <<EOF
read_db $results/6_final.odb
drt::check_drc -output_file $reports/6_final_drc.rpt
check_antennas
EOF
openroad -no_init -exit "$work/layout.tcl" > "$reports/6_final_checks.log" 2>&1 \
  || { cat "$reports/6_final_checks.log" >&2; exit 1; }
