* ==============================================================================
* coverage_models.lib    Model library of the stand-in MIM's passive corners
* ==============================================================================

* As the kit's, each section names the typical passives, which the bench
* swaps for the corner's. No section holds transistor models.

.lib tt
.include coverage_res_typical__cap_typical.spice
.endl tt

.lib ff
.include coverage_res_typical__cap_typical.spice
.endl ff
