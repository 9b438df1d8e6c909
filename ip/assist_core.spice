* assist_core
.subckt assist_core vin vina vss vout vref_ss ib_ast vgl en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag
xladder vin vss vout trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo tap_ast ladder
xcomp vina vss tap_ast vref_ss vout ib_ast aps_g cmp assist_comp
xdriver vina vin vss cmp en test arm vgl vout flag aps_g assist_driver
cw_cmp cmp vss 4f
.ends
