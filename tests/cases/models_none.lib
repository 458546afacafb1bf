* ==============================================================================
* models_none.lib    Model library with empty corner sections
* ==============================================================================

* The behavioural stand-in of srd_expander needs no models, and the kit's
* library takes seconds to load for each corner.

.lib tt
.endl tt

.lib ss
.endl ss

.lib ff
.endl ff

.lib sf
.endl sf

.lib fs
.endl fs
