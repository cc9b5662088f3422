* Wires between the blocks of rom_core

* Estimated until the top routing is drawn, from the floorplan's lengths at 0.2 fF/um. The array
* sits between rom_share below it and rom_dummy above it, whose dbl ports meet the dummy columns'
* top ends; rom_sa sits below rom_share.
.subckt rom_wires VSS sn0 sn1 sn2 sn3 vh vl bus p_pchg p_pchgb p_cs p_eval p_sae

* Each sense-node route is drawn to the length of the dummies' route copy (49.25 um, 10 to 36 um
* by the floorplan), at the 0.124 fF/um that the copy extracts with its shields
Csn0 sn0 VSS 6.1f
Csn1 sn1 VSS 6.1f
Csn2 sn2 VSS 6.1f
Csn3 sn3 VSS 6.1f

* Reference pair, a drop onto rom_sa's full-width lines
Cvh vh VSS 0.8f $ 4 um
Cvl vl VSS 0.8f $ 4 um

* Share bus, past rom_share and the array to rom_dummy's left edge
Cbus bus VSS 16.8f $ 84 um

* Phase lines out of rom_share's bottom edge
Cp_pchg p_pchg VSS 8f $ 40 um to the address latches
Cp_pchgb p_pchgb VSS 15.2f $ 76 um to rom_dummy
Cp_cs p_cs VSS 16.4f $ 82 um to rom_dummy
Cp_eval p_eval VSS 6f $ 30 um to the wordline footer
Cp_sae p_sae VSS 7.3f $ 36.5 um to rom_sa's left edge

.ends rom_wires
