* ============================================================================
* hold.spice   four-sample hold bank with CMOS switches
* ============================================================================

.subckt hold vdda vss in hr hs lr ls hrg hrgb hsg hsgb lrg lrgb lsg lsgb
xhr     vdda vss in hr hrg hrgb                         hold_cell
xhs     vdda vss in hs hsg hsgb                         hold_cell
xlr     vdda vss in lr lrg lrgb                         hold_cell
xls     vdda vss in ls lsg lsgb                         hold_cell
.ends hold

* ----------------------------------------------------------------------------
* Switch and capacitor
* ----------------------------------------------------------------------------

.subckt hold_cell vdda vss in held gate gateb

* transmission gate
* The NMOS is narrow and long because its subthreshold current from in sets
* the droop of a low held level at fast_hot. Both devices are kept small for
* a pedestal of a few mV.
xsn     in      gate    held    vss     sg13_hv_nmos w=0.5u l=1u             $ narrow and long for low droop at fast_hot
xsp     in      gateb   held    vdda    sg13_hv_pmos w=1u   l=0.5u           $ small for a few mV of pedestal

* hold capacitor, 1 pF as four 250 fF units
* The units of the four cells share one 4 x 4 common-centroid array, so
* each cell has one unit in every row and column of the array.
xch1    held    vss                     cap_cmim     w=12.85u l=12.85u       $ 250 fF unit, 1 pF in all for kT/C of 64 uV
xch2    held    vss                     cap_cmim     w=12.85u l=12.85u       $ 250 fF unit, opposite xch1 across the array centre
xch3    held    vss                     cap_cmim     w=12.85u l=12.85u       $ 250 fF unit, second pair, centroid held in both axes
xch4    held    vss                     cap_cmim     w=12.85u l=12.85u       $ 250 fF unit, opposite xch3 across the array centre

.ends hold_cell
