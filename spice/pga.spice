* ============================================================================
* pga.spice   column PGA, two-stage Miller OTA at gain 2
* ============================================================================

.subckt pga vdda vss vcm in out vbn vbc prst prstb
xota    vdda vss vcm inv out vbn vbc                    pga_ota
xnet    vdda vss in inv out prst prstb                  pga_feedback
.ends pga

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

* The amplifier and its feedback are separate subcircuits so that the loop
* testbench can break the loop at inv with the same devices.
.subckt pga_ota vdda vss vcm inv out vbn vbc

* input pair, mirror diode on the inv side
xm1     dia     inv     tail    vss     sg13_hv_nmos w=4u   l=1u             $ gm for 12 MHz in reset, low 1/f
xm2     o1      vcm     tail    vss     sg13_hv_nmos w=4u   l=1u             $ matched to xm1

* mirror load
xm3     dia     dia     vdda    vdda    sg13_hv_pmos w=4u   l=1u             $ mirror load, matched pair
xm4     o1      dia     vdda    vdda    sg13_hv_pmos w=4u   l=1u             $ matched to xm3

* tail, two cascoded bias units
xmt1    nt1     vbn     vss     vss     sg13_hv_nmos w=2u   l=2u             $ bias unit, 5 uA
xmt2    nt2     vbn     vss     vss     sg13_hv_nmos w=2u   l=2u             $ bias unit, 5 uA
xmc1    tail    vbc     nt1     vss     sg13_hv_nmos w=2u   l=1u             $ cascode unit for tail impedance
xmc2    tail    vbc     nt2     vss     sg13_hv_nmos w=2u   l=1u             $ cascode unit for tail impedance

* output stage
* xm6 is six mirror devices wide, so its 30 uA leaves the first stage balanced.
xm6     out     o1      vdda    vdda    sg13_hv_pmos w=24u  l=1u ng=4        $ six mirror widths for 30 uA

* output sink, six bias units
* The sink has no cascode because the output must reach 0.3 V.
xms1    out     vbn     vss     vss     sg13_hv_nmos w=2u   l=2u             $ bias unit, 5 uA of the 30 uA sink
xms2    out     vbn     vss     vss     sg13_hv_nmos w=2u   l=2u             $ bias unit, 5 uA of the 30 uA sink
xms3    out     vbn     vss     vss     sg13_hv_nmos w=2u   l=2u             $ bias unit, 5 uA of the 30 uA sink
xms4    out     vbn     vss     vss     sg13_hv_nmos w=2u   l=2u             $ bias unit, 5 uA of the 30 uA sink
xms5    out     vbn     vss     vss     sg13_hv_nmos w=2u   l=2u             $ bias unit, 5 uA of the 30 uA sink
xms6    out     vbn     vss     vss     sg13_hv_nmos w=2u   l=2u             $ bias unit, 5 uA of the 30 uA sink

* nulling resistor
* About 13 kohm, more than twice 1/gm of xm6, so the zero lies in the left
* half plane above the reset-phase crossover and lifts its phase margin.
xrz     o1      mil     vss             rppd         w=0.5u l=25u            $ 13 kohm, zero above the crossover

* Miller capacitor, 600 fF as three units
* The units are the 200 fF cap_cmim of C1 and C2, so the layout draws all six
* capacitors from one unit.
xcca    mil     out                     cap_cmim     w=11.5u l=11.5u         $ 200 fF unit, three give 60 deg or more in both phases
xccb    mil     out                     cap_cmim     w=11.5u l=11.5u         $ 200 fF unit, matched to xcca
xccc    mil     out                     cap_cmim     w=11.5u l=11.5u         $ 200 fF unit, matched to xcca

.ends pga_ota

* ----------------------------------------------------------------------------
* Switched-capacitor feedback
* ----------------------------------------------------------------------------

.subckt pga_feedback vdda vss in inv out prst prstb

* C1 = 400 fF as two units, C2 = 200 fF
xc1a    in      inv                     cap_cmim     w=11.5u l=11.5u         $ 200 fF unit, C1 is two units
xc1b    in      inv                     cap_cmim     w=11.5u l=11.5u         $ 200 fF unit, matched to C2
xc2     inv     out                     cap_cmim     w=11.5u l=11.5u         $ 200 fF, gain of 2

* reset switch
* Wide enough that its resistance with the inv capacitance stays far above
* the reset-phase crossover. Its injection is common to both samples.
xsn     out     prst    inv     vss     sg13_hv_nmos w=4u   l=0.5u           $ low resistance against the inv capacitance
xsp     out     prstb   inv     vdda    sg13_hv_pmos w=4u   l=0.5u           $ matched to the NMOS for injection

.ends pga_feedback
