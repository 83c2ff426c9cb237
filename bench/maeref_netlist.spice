* every level and leaf of maeref, with the bench's load on vref
* signoff replaces the leaves that a configuration lists, so one include serves the models
* configuration and each drawn leaf's own
.include $ROOT/spice/maeref.spice
.include $ROOT/spice/maeref_core.spice
.include $ROOT/spice/maeref_boosted_mirror.spice
.include $ROOT/spice/maeref_pnp_array.spice
.include $ROOT/spice/maeref_resistors.spice
.include $ROOT/spice/maeref_mirror.spice
.include $ROOT/spice/maeref_boost_amp.spice
.include $ROOT/spice/maeref_error_amp.spice
.include $ROOT/spice/maeref_bias.spice
.include $ROOT/spice/maeref_startup.spice
.include $ROOT/spice/maeref_trim_mux.spice
.include $ROOT/spice/maeref_level_shifter.spice
.include $ROOT/spice/maeref_vccd_detect.spice
.include $ROOT/bench/vref_load.spice
