* ==============================================================================
* coverage_capacitor.sp    Stand-in of srd_capacitor for the coverage bench
* ==============================================================================

* The MIM takes stub_mim from the passives of coverage_models.lib, so that
* it follows the corner as the kit's units do. The holds of the shared
* chain rest on 1 Mohm.
.subckt srd_capacitor vcap vss vdd bn bp n5 p6
cmim   vcap   vss  {stub_mim}
rn     bn     vss  1meg
rp     bp     vss  1meg
r5     n5     vss  1meg
r6     p6     vss  1meg
.ends
