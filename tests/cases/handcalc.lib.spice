* Library sections for finding the file that defines a device
.lib tt
.param corner_factor=1
.include handcalc_bins.spice
.include handcalc_overlap.spice
.endl tt

.lib twice
.include handcalc_bins.spice
.include handcalc_bins_reversed.spice
.endl twice

.lib none
.include handcalc_overlap.spice
.endl none
