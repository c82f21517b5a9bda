* ============================================================================
* colbias.spice   wide-swing cascoded NMOS column bias
* ============================================================================

.subckt colbias vdda vss iref coltail vbn vbc

* reference leg, 5 uA from iref
* The resistor holds the cascode gate about 0.25 V above the mirror gate, so
* each mirror device keeps just over its saturation voltage.
xrlift  iref    vbn     vss             rppd         w=0.5u  l=95u           $ 0.25 V at 5 uA, cascode gate above the mirror gate
xmcref  vbn     iref    nref    vss     sg13_hv_nmos w=2u    l=1u            $ reference cascode, the output cascode unit
xmref   nref    vbn     vss     vss     sg13_hv_nmos w=2u    l=2u            $ bias unit, 5 uA at about 0.2 V of overdrive

* cascode gate tap
xrtap   iref    vbc     vss             rppd         w=0.5u  l=2u            $ short tap, no drop without current

* column tail sink, 10 uA as two units
xmout1  nout    vbn     vss     vss     sg13_hv_nmos w=2u    l=2u            $ one bias unit, 5 uA
xmout2  nout    vbn     vss     vss     sg13_hv_nmos w=2u    l=2u            $ one bias unit, 5 uA
xmcas1  coltail vbc     nout    vss     sg13_hv_nmos w=2u    l=1u            $ cascode unit, raises the tail impedance
xmcas2  coltail vbc     nout    vss     sg13_hv_nmos w=2u    l=1u            $ cascode unit, raises the tail impedance

.ends
