* ============================================================================
* reset_release.sp   fd after the reset opens, gates driven by the channel
* ============================================================================

* The core sits in a row's reset state (select, reset, auto-zero, feedback
* and PGA reset on), with vrst at its 2.45 V reference. At 5 us the reset
* control falls at the logic level with the 1 ns edge of the sequencer's
* output bridge and reaches both reset gates through the channel's kit
* buffers and level shifters. The bench prints fd 2 us later against vrst,
* the time from rstb's rise to rst's fall at half the rail, and both edges.

.include $ROOT/benches/photodiode.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/channel.spice

.option reltol=1e-4 abstol=1e-11 chgtol=1e-15

.param tramp = 100n
.param trel  = 5u

* supplies and references, ramped from zero so the operating point is trivial
vvdda  vdda    0 pwl(0 0 {tramp} {vdd})
vvddd  vddd    0 pwl(0 0 {tramp} {vddd})
vvrst  vrst_s  0 pwl(0 0 {tramp} 2.45)
rvrst  vrst_s  vrst 1k
xbprst vrst    0 cap_cmim w=25.8u l=25.8u
vvtg   vtg_s   0 pwl(0 0 {tramp} 2.1)
rvtg   vtg_s   vtg 1k
vvcm   vcm_s   0 pwl(0 0 {tramp} 1.7)
rvcm   vcm_s   vcm 1k
iiref  vdda    iref pwl(0 0 {tramp} 5u)
riref  iref    0 100meg
vvpin  vpin_s  0 pwl(0 0 {tramp} {vpin})
rvpin  vpin_s  vpin 10k

* photodiode held empty at its pinning level until the supplies are up
vempty empty   0 pwl(0 1 {2*tramp} 1 {2*tramp+5n} 0)
xpd    pd      0 vpin empty photodiode
xcol   col     0 cap_cmim w=25.8u l=25.8u

* held nodes behind open hold switches
rthr   hr      vcm 1g
rths   hs      vcm 1g
rtlr   lr      vcm 1g
rtls   ls      vcm 1g

* logic controls: reset released at trel, the rest static
vcsel  c_sel   0 pwl(0 0 {tramp} {vddd})
vcrst  c_rst   0 pwl(0 0 {tramp} {vddd} {trel} {vddd} {trel+1n} 0)
vcaz   c_az    0 pwl(0 0 {tramp} {vddd})
vcfb   c_fb    0 pwl(0 0 {tramp} {vddd})
vctx   c_tx    0 0
vcprst c_prst  0 pwl(0 0 {tramp} {vddd})
vchr   c_hr    0 0
vchs   c_hs    0 0
vclr   c_lr    0 0
vcls   c_ls    0 0

xper  vdda vddd 0 vtg c_sel c_rst c_az c_fb c_tx c_prst c_hr c_hs c_lr c_ls
+     sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb periphery
xcore vdda 0 vrst vcm iref pd col pout hr hs lr ls
+     sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb core

.control
set num_threads=1
save v(rst) v(rstb) v(vrst) v(vdda) v(xcore.xpix.fd)
tran 10n 7.5u

* A measure that fails prints an error, which fails the bench.
meas tran rail find v(vdda) at=4.9u > /dev/null
let half = rail / 2
let low  = 0.1 * rail
let high = 0.9 * rail
meas tran fd_after find v(xcore.xpix.fd) at=7u > /dev/null
meas tran vrst_after find v(vrst) at=7u > /dev/null
meas tran trstb_half when v(rstb)=$&half rise=1 td=4.9u > /dev/null
meas tran trst_half  when v(rst)=$&half fall=1 td=4.9u > /dev/null
meas tran trstb_low  when v(rstb)=$&low rise=1 td=4.9u > /dev/null
meas tran trstb_high when v(rstb)=$&high rise=1 td=4.9u > /dev/null
meas tran trst_high  when v(rst)=$&high fall=1 td=4.9u > /dev/null
meas tran trst_low   when v(rst)=$&low fall=1 td=4.9u > /dev/null

let fd_from_vrst_mv = 1e3 * (fd_after - vrst_after)
let rst_after_rstb_ns = 1e9 * (trst_half - trstb_half)
let rstb_rise_ns    = 1e9 * (trstb_high - trstb_low)
let rst_fall_ns     = 1e9 * (trst_low - trst_high)
echo fd_from_vrst_mv = $&fd_from_vrst_mv
echo rst_after_rstb_ns = $&rst_after_rstb_ns
echo rstb_rise_ns = $&rstb_rise_ns
echo rst_fall_ns = $&rst_fall_ns
.endc
.end
