* ============================================================================
* lvlshift.sp   level shifters on vdda and vtg, levels and delay
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvddd      vddd     0        dc {vddd}
vvdda      vdda     0        dc {vdd}
vvtg       vtg_src  0        dc 2.1
rvtg       vtg_src  vtg      1k

* ----------------------------------------------------------------------------
* Logic stimulus
* ----------------------------------------------------------------------------

* Edges at 200, 700, 1200 and 1700 ns, each followed by 500 ns of rest
vdrive     drive_src 0       pwl(0 0  200n 0  202n {vddd}  700n {vddd}  702n 0
+                                1200n 0  1202n {vddd}  1700n {vddd}  1702n 0)
rdrive     drive_src drive   2k

xbuf_a     in_a     drive    vddd     0        sg13g2_buf_1
xinv_a     inb_a    drive    vddd     0        sg13g2_inv_1
xbuf_t     in_t     drive    vddd     0        sg13g2_buf_1
xinv_t     inb_t    drive    vddd     0        sg13g2_inv_1

* ----------------------------------------------------------------------------
* Shifters under test
* ----------------------------------------------------------------------------

xshift_a   vddd vdda 0 in_a inb_a out_a outb_a          lvlshift
xshift_t   vddd vtg  0 in_t inb_t out_t outb_t          lvlshift

cout_a     out_a    0        20f
coutb_a    outb_a   0        20f
cout_t     out_t    0        20f
coutb_t    outb_t   0        20f

.control
set num_threads=1
save v(drive) v(in_a) v(in_t) v(out_a) v(outb_a) v(out_t) v(outb_t) v(vdda) v(vtg) v(vddd) i(vvdda) i(vvtg)
tran 0.1n 2200n

* Every measure writes to /dev/null, so the log carries the figures alone.
* A failed measure leaves its preset, which counts as an error or a 1 s delay.

* rail and logic levels
meas tran logic_level find v(vddd) at=100n > /dev/null
meas tran rail_a      find v(vdda) at=100n > /dev/null
meas tran rail_t      find v(vtg)  at=100n > /dev/null
let logic_half = logic_level/2
let rail_a_half = rail_a/2
let rail_t_half = rail_t/2

* levels just before each edge and at the end
let errors = 0
let check_times = vector(5)
let check_times[0] = 190n
let check_times[1] = 690n
let check_times[2] = 1190n
let check_times[3] = 1690n
let check_times[4] = 2190n
let expect_high = vector(5)
let expect_high[0] = 0
let expect_high[1] = 1
let expect_high[2] = 0
let expect_high[3] = 1
let expect_high[4] = 0
let index = 0
while index < 5
  let when = check_times[index]
  let high = expect_high[index]
  let level_out_a = -1
  let level_outb_a = -1
  let level_out_t = -1
  let level_outb_t = -1
  meas tran level_out_a  find v(out_a)  at=$&when > /dev/null
  meas tran level_outb_a find v(outb_a) at=$&when > /dev/null
  meas tran level_out_t  find v(out_t)  at=$&when > /dev/null
  meas tran level_outb_t find v(outb_t) at=$&when > /dev/null
  let expect_out_a  = high * rail_a
  let expect_outb_a = (1 - high) * rail_a
  let expect_out_t  = high * rail_t
  let expect_outb_t = (1 - high) * rail_t
  if abs(level_out_a - expect_out_a) > 0.1 * rail_a
    let errors = errors + 1
  end
  if abs(level_outb_a - expect_outb_a) > 0.1 * rail_a
    let errors = errors + 1
  end
  if abs(level_out_t - expect_out_t) > 0.1 * rail_t
    let errors = errors + 1
  end
  if abs(level_outb_t - expect_outb_t) > 0.1 * rail_t
    let errors = errors + 1
  end
  let index = index + 1
end

* delay from each shifter input to each output, rising and falling
let worst_delay = 0
foreach name out_a outb_a out_t outb_t
  if $name = out_a
    set input = in_a
    let half = rail_a_half
    set first = rise
    set second = fall
  end
  if $name = outb_a
    set input = in_a
    let half = rail_a_half
    set first = fall
    set second = rise
  end
  if $name = out_t
    set input = in_t
    let half = rail_t_half
    set first = rise
    set second = fall
  end
  if $name = outb_t
    set input = in_t
    let half = rail_t_half
    set first = fall
    set second = rise
  end
  let delay_up = 1
  let delay_down = 1
  meas tran delay_up   trig v($input) val=$&logic_half rise=1 targ v($name) val=$&half $first=1 > /dev/null
  meas tran delay_down trig v($input) val=$&logic_half fall=1 targ v($name) val=$&half $second=1 > /dev/null
  if delay_up > worst_delay
    let worst_delay = delay_up
  end
  if delay_down > worst_delay
    let worst_delay = delay_down
  end
end
let delay_ns = worst_delay * 1e9

* static rail current, late in each state
let worst_static = 0
foreach source vvdda vvtg
  let static_high = 1
  let static_low = 1
  meas tran static_high avg i($source) from=400n  to=690n > /dev/null
  meas tran static_low  avg i($source) from=900n  to=1190n > /dev/null
  if abs(static_high) > worst_static
    let worst_static = abs(static_high)
  end
  if abs(static_low) > worst_static
    let worst_static = abs(static_low)
  end
end
let static_ua = worst_static * 1e6

echo "lvl_errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "static_ua = $&static_ua"
.endc

.end
