* ==============================================================================
* coverage_res_low__cap_low.spice    Stand-in MIM at the low passives
* ==============================================================================

.param stub_mim = 7p
