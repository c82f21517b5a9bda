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

* hold capacitor, 1 pF
xch     held    vss                     cap_cmim     w=25.77u l=25.77u       $ 1 pF, kT/C of 64 uV

.ends hold_cell
