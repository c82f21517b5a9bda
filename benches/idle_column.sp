* ============================================================================
* idle_column.sp   column load of one unselected pixel
* ============================================================================

.param vrst=2.45 vtg=2.1
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdda    vdda    0       {vdd}
vrsts   vrst    0       {vrst}
vtgs    vtg     0       {vtg}

* The selected pixel of the column is replaced by a 1.4 V tail source.
iref    vdda    iref    5u
rref    vdda    iref    10meg
xbias   vdda    0       iref    coltail vbn     vbc     colbias
vtail   tails   0       1.4
rtail   tails   coltail 1k

* ----------------------------------------------------------------------------
* Idle phase gates
* ----------------------------------------------------------------------------

* Unselected, with reset and fb closed and az open, so M2 is diode-connected
* to the column and cannot drive it.

vsel    sels    0       0
vrstn   rsts    0       {vdd}
vrstb   rstbs   0       0
vfbb    fbbs    0       0
vazb    azbs    0       {vdd}
vtx     txs     0       0
rsel    sels    sel     2k
rrstn   rsts    rst     2k
rrstb   rstbs   rstb    2k
rfbb    fbbs    fbb     2k
razb    azbs    azb     2k
rtx     txs     tx      3k

* ----------------------------------------------------------------------------
* Two equal columns, one with the pixel
* ----------------------------------------------------------------------------

* Each column carries 1 pF of unselected pixels and the 400 fF PGA input
* capacitor, and is driven through 10 kohm.
vcolp   drivep  0       dc 2.8 ac 1
rcolp   drivep  colp    10k
xcolp   colp    0       cap_cmim     w=30.5u l=30.5u
xpix    vdda    0       vrst    pd      colp    coltail sel     tx      rst     rstb    fbb     azb     pixel
cpd     pd      0       10f

* caz floats behind the open az switch, so a bench-only inductor holds its
* DC level for the operating point.
vhold   hold    0       2.5
lhold   hold    xpix.caz 1g

vcolr   driver  0       dc 2.8 ac 1
rcolr   driver  colr    10k
xcolr   colr    0       cap_cmim     w=30.5u l=30.5u

.control
set num_threads=1

* column at the top, middle and bottom of its swing
alter vcolp dc = 2.8
alter vcolr dc = 2.8
op
ac lin 1 100k 100k
let yp = (v(drivep)-v(colp))/10e3/v(colp)
let yr = (v(driver)-v(colr))/10e3/v(colr)
let top = real(imag(yp-yr)/(2*pi*frequency))*1e15

alter vcolp dc = 2.0
alter vcolr dc = 2.0
op
ac lin 1 100k 100k
let yp = (v(drivep)-v(colp))/10e3/v(colp)
let yr = (v(driver)-v(colr))/10e3/v(colr)
let middle = real(imag(yp-yr)/(2*pi*frequency))*1e15

alter vcolp dc = 1.5
alter vcolr dc = 1.5
op
* leak into the column, as a magnitude
let leak = abs(i(vcolr) - i(vcolp))*1e6
ac lin 1 100k 100k
let yp = (v(drivep)-v(colp))/10e3/v(colp)
let yr = (v(driver)-v(colr))/10e3/v(colr)
let bottom = real(imag(yp-yr)/(2*pi*frequency))*1e15

let idle = max(ac1.top, max(ac2.middle, bottom))
let top = ac1.top
let middle = ac2.middle
let leak = op3.leak
echo "idle_cap_top_ff = $&top"
echo "idle_cap_middle_ff = $&middle"
echo "idle_cap_bottom_ff = $&bottom"
echo "idle_cap_ff = $&idle"
echo "idle_leak_ua = $&leak"
.endc
.end
