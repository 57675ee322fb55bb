* discrete models of the typical corner
.include "../special/special_nfet_01v8.spice"
