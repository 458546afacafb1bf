* ==============================================================================
* coverage_res_typical__cap_typical.spice    Stand-in MIM at the typical passives
* ==============================================================================

.param stub_mim = 9p
