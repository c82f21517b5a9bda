* ============================================================================
* supplies.inc   supplies, references, photodiode and packets of a row bench
* ============================================================================

* Each bench sets tclk, trow and the packets q0 to q7 (electrons, one a
* row) before this file is included. Packets q8 to q15 are 0 unless a bench
* sets them after the include, because the last .param of a name wins.
* The rows start after the power-up reset of one row (tflush), through
* which the sequencer holds tx on with fd in reset.

.include $ROOT/benches/photodiode.inc

.param tflush = {400*tclk}
.param qflush = 0
.param tstart = {tflush+3*tclk}
.param texp0  = {10*tclk}
.param texp1  = {38*tclk}
.param qe     = 1.602e-19
.param vtg    = 2.1
.param tramp  = 100n
.param q8 = 0   q9 = 0   q10 = 0  q11 = 0
.param q12 = 0  q13 = 0  q14 = 0  q15 = 0

* supplies and references
* Every source ramps up from zero, so the operating point is the trivial one
* and the channel powers up in the transient. A full operating point of the
* row testbench often failed, with the held nodes floating behind open
* switches.
vvdda  vdda   0 pwl(0 0 {tramp} {vdd})
vvrst  vrst_s 0 pwl(0 0 {tramp} 2.45)
rvrst  vrst_s vrst 1k
vvtg   vtg_s  0 pwl(0 0 {tramp} {vtg})
rvtg   vtg_s  vtg 1k
vvcm   vcm_s  0 pwl(0 0 {tramp} 1.7)
rvcm   vcm_s  vcm 1k
iiref  vdda   iref pwl(0 0 {tramp} 5u)
riref  iref   0 100meg

* reference bypass, as on the chip's reference lines
xbprst vrst   0 cap_cmim w=25.8u l=25.8u
xbptg  vtg    0 cap_cmim w=25.8u l=25.8u
xbpcm  vcm    0 cap_cmim w=25.8u l=25.8u
vvpin  vpin_s 0 pwl(0 0 {tramp} {vpin})
rvpin  vpin_s vpin 10k

* unselected pixels on the column
xcol col 0 cap_cmim w=25.8u l=25.8u

* photodiode and packets, exposed inside each row before its transfer
* Each packet arrives while fd is still held in reset, as an array row's
* does, so what spills over the transfer gate from a full well is drained.
* The bench photodiode is held empty at its pinning level until the
* supplies are up. qflush arrives during the power-up flush, while the
* transfer gate is on and fd is in reset.
vempty empty  0 pwl(0 1 {2*tramp} 1 {2*tramp+5n} 0)
xpd pd 0 vpin empty photodiode
ipd pd 0 pwl(
+ 0 0
+ {texp0} 0 {texp0+5n} {qflush*qe/(texp1-texp0)}
+ {texp1} {qflush*qe/(texp1-texp0)} {texp1+5n} 0
+ {tstart+0*trow+texp0} 0 {tstart+0*trow+texp0+5n} {q0*qe/(texp1-texp0)}
+ {tstart+0*trow+texp1} {q0*qe/(texp1-texp0)} {tstart+0*trow+texp1+5n} 0
+ {tstart+1*trow+texp0} 0 {tstart+1*trow+texp0+5n} {q1*qe/(texp1-texp0)}
+ {tstart+1*trow+texp1} {q1*qe/(texp1-texp0)} {tstart+1*trow+texp1+5n} 0
+ {tstart+2*trow+texp0} 0 {tstart+2*trow+texp0+5n} {q2*qe/(texp1-texp0)}
+ {tstart+2*trow+texp1} {q2*qe/(texp1-texp0)} {tstart+2*trow+texp1+5n} 0
+ {tstart+3*trow+texp0} 0 {tstart+3*trow+texp0+5n} {q3*qe/(texp1-texp0)}
+ {tstart+3*trow+texp1} {q3*qe/(texp1-texp0)} {tstart+3*trow+texp1+5n} 0
+ {tstart+4*trow+texp0} 0 {tstart+4*trow+texp0+5n} {q4*qe/(texp1-texp0)}
+ {tstart+4*trow+texp1} {q4*qe/(texp1-texp0)} {tstart+4*trow+texp1+5n} 0
+ {tstart+5*trow+texp0} 0 {tstart+5*trow+texp0+5n} {q5*qe/(texp1-texp0)}
+ {tstart+5*trow+texp1} {q5*qe/(texp1-texp0)} {tstart+5*trow+texp1+5n} 0
+ {tstart+6*trow+texp0} 0 {tstart+6*trow+texp0+5n} {q6*qe/(texp1-texp0)}
+ {tstart+6*trow+texp1} {q6*qe/(texp1-texp0)} {tstart+6*trow+texp1+5n} 0
+ {tstart+7*trow+texp0} 0 {tstart+7*trow+texp0+5n} {q7*qe/(texp1-texp0)}
+ {tstart+7*trow+texp1} {q7*qe/(texp1-texp0)} {tstart+7*trow+texp1+5n} 0
+ {tstart+8*trow+texp0} 0 {tstart+8*trow+texp0+5n} {q8*qe/(texp1-texp0)}
+ {tstart+8*trow+texp1} {q8*qe/(texp1-texp0)} {tstart+8*trow+texp1+5n} 0
+ {tstart+9*trow+texp0} 0 {tstart+9*trow+texp0+5n} {q9*qe/(texp1-texp0)}
+ {tstart+9*trow+texp1} {q9*qe/(texp1-texp0)} {tstart+9*trow+texp1+5n} 0
+ {tstart+10*trow+texp0} 0 {tstart+10*trow+texp0+5n} {q10*qe/(texp1-texp0)}
+ {tstart+10*trow+texp1} {q10*qe/(texp1-texp0)} {tstart+10*trow+texp1+5n} 0
+ {tstart+11*trow+texp0} 0 {tstart+11*trow+texp0+5n} {q11*qe/(texp1-texp0)}
+ {tstart+11*trow+texp1} {q11*qe/(texp1-texp0)} {tstart+11*trow+texp1+5n} 0
+ {tstart+12*trow+texp0} 0 {tstart+12*trow+texp0+5n} {q12*qe/(texp1-texp0)}
+ {tstart+12*trow+texp1} {q12*qe/(texp1-texp0)} {tstart+12*trow+texp1+5n} 0
+ {tstart+13*trow+texp0} 0 {tstart+13*trow+texp0+5n} {q13*qe/(texp1-texp0)}
+ {tstart+13*trow+texp1} {q13*qe/(texp1-texp0)} {tstart+13*trow+texp1+5n} 0
+ {tstart+14*trow+texp0} 0 {tstart+14*trow+texp0+5n} {q14*qe/(texp1-texp0)}
+ {tstart+14*trow+texp1} {q14*qe/(texp1-texp0)} {tstart+14*trow+texp1+5n} 0
+ {tstart+15*trow+texp0} 0 {tstart+15*trow+texp0+5n} {q15*qe/(texp1-texp0)}
+ {tstart+15*trow+texp1} {q15*qe/(texp1-texp0)} {tstart+15*trow+texp1+5n} 0 )

.save v(hr) v(hs) v(lr) v(ls) v(col) v(sel) v(tx) v(hrg) v(hsg)
+ v(xcore.xpix.fd)
