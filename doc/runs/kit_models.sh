# The kit's model files for a corner, as ngspice include lines, for the probe decks in doc/runs/.
#   . doc/runs/kit_models.sh; kit_models CORNER
# Needs PDK_ROOT (default /opt/pdk). The parameters are those the kit's combined models ask for.
kit_models() {
    local kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined corner=$1
    cat <<LINES
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_$corner.spice
.include $kit/continuous/parameters_res_nom.spice
.include $kit/continuous/parameters_cap_nom.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$corner.spice
.include $kit/corners/$corner/specialized_cells.spice
.include $kit/rescap/res_typical__cap_typical.spice
.include $kit/rescap/res_typical__cap_typical__lin.spice
LINES
}
