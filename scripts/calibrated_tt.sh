#!/usr/bin/env bash
# Whole calibrated run at the typical corner outside signoff, whose time-out stops it in CI.
set -euo pipefail
cd "$(dirname "$0")/.."
folder=build/calibrated_tt
mkdir -p "$folder"
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
cat > "$folder/header.spice" <<HEADER
* tt
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerHBT.lib hbt_typ
.lib $models/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=1.2
HEADER
cat spice/thembs_core.sp spice/thembs_driver.sp spice/thembs_edge_timer.sp spice/thembs_bias.sp \
    spice/thembs_osc.sp > "$folder/cells.spice"
SIGNOFF_HEADER="$PWD/$folder/header.spice" SIGNOFF_NETLIST="$PWD/$folder/cells.spice" \
    SIGNOFF_DIR="$PWD/$folder" SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt python3 scripts/calibrated.py
