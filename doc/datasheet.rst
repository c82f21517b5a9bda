==========================================
cit-pixel dual-range pixel readout channel
==========================================

1. Description
==============

cit-pixel is one column of a dual-range pixel readout for a machine-vision
image sensor on IHP SG13G2. An in-pixel five-transistor OTA reads each
charge packet twice in the same 40 us row. It reads first with the loop
open (high range, gain A of the OTA, about 21 to 26) and then in unity-gain
feedback (unity range). A column PGA at a gain of 2 performs the analog
correlated double sampling, and a hold bank keeps the four samples for a
later column ADC, which subtracts each range's reference from its signal.
A SystemVerilog row sequencer drives every switch through kit standard
cells and level shifters from 1.2 V logic.

The main figures are a gain ratio of 19.6 to 27.9 between the ranges for a
200 e- packet after lit rows, a high-range noise of 1.6 to 2.5 e- rms, a
unity full scale of 11,000 to 11,400 e- at fd and a dynamic range of 73 to
77 dB, at 188 uW per column. A 200 e- packet after long darkness reaches
fd only in part, so no gain ratio is read there (section 11). Section 5
gives every figure with its corner, limit and source.

2. Block diagram
================

The signal path from the pixel to the hold bank is the drawn core. The
level shifters, kit buffers and sequencer form the periphery.

::

               vrst     vdda                        vcm            column ADC (later)
                |        |                           |                  ^ ^ ^ ^
    PD model  [rst]   +--+------------+         C2   |                  | | | |
    (bench) --[tx]-fd-+ M1   M2 +-inn-+-[az]-caz  +--||--+          +---------------+
                      |  5T OTA |                 |      |          |   hold bank   |
                      +--+------+--[fb]--+        +-[pr]-+          | 4 x 1 pF MIM  |
                         |out            |        |      |          | CMOS switches |
                         +------col------+--C1--inv  PGA +--pga_out-+ hr hs lr ls   |
                         |tail      1 pF load     2-stage Miller    +---------------+
                        [sel]       (bench)
                         |coltail
                  colbias (cascoded NMOS sink, iref from bench)

    clk --> row_sequencer (SV, d_cosim) --> kit buffers (vddd) --> 10 level shifters --> switch gates (vdda)

The blocks are listed in the following table.

========================  ======================================================
Block                     Contents
========================  ======================================================
pixel                     NMOS pair 1.6/0.5 um (fd on M1, inn on M2), PMOS mirror
                          0.8/0.4 um, select switch, CMOS reset, NMOS transfer
                          gate, PMOS fb and az switches, NMOS auto-zero capacitor
                          of about 200 fF, nothing added on fd
colbias                   cascoded NMOS mirror from iref, 10 uA column sink,
                          PGA bias gates
pga                       two-stage Miller OTA, C1 = 400 fF, C2 = 200 fF and a
                          600 fF Miller capacitor from one 200 fF cap_cmim unit,
                          CMOS reset switch across C2
hold                      four 1 pF nodes of four 250 fF cap_cmim units in a
                          common-centroid array, CMOS transmission gates
lvlshift                  cross-coupled level shifter with output inverters,
                          both polarities, vtg rail for the transfer gate; the
                          reset NMOS's gate follows rstb through one inverter
row_sequencer             400-clock row, ten switch controls from flip-flops
========================  ======================================================

3. Ports and levels
===================

The channel's ports are given in the following table. Every reference is
fed from outside through a real source impedance, and no block biases
itself, so the channel needs no start-up.

========  ===========================  =============================================
Port      Level                        Use
========  ===========================  =============================================
vdda      3.0 to 3.6 V                 analog supply, level-shifter outputs
vddd      1.08 to 1.32 V               sequencer, kit buffers, level-shifter inputs
vss       0 V                          ground and substrate
iref      5 uA into vss                column bias reference
vrst      2.45 V                       floating-diffusion reset level
vtg       2.1 V                        transfer-gate high level
vcm       1.7 V                        PGA reference
pd        photodiode                   transfer-gate source
clk       10 MHz, vddd logic           sequencer clock
rst_n     vddd logic                   asynchronous sequencer reset, active low,
                                       low through power-up and one row after
start     vddd logic                   starts a row; rows follow while it is high
hr, hs    0.3 V to vdda - 0.2 V        high reference and high signal
lr, ls    0.3 V to vdda - 0.2 V        unity reference and unity signal
========  ===========================  =============================================

The high output is hs - hr and the unity output is lr - ls. Both are
positive for a packet.

4. Operation
============

4.1 Row sequence
----------------

A row takes 400 clocks of 100 ns. The following table gives the interval
in which each switch is closed (or each hold capacitor tracks), in
microseconds from the start of the row. A switch that closes after another
opens waits one clock, and a sample is taken on the fall of its hold
control.

========  ==========================================
Control   Closed or tracking (us)
========  ==========================================
sel       0 to 36.1
rst       idle to 4.0, 27.1 to 29.0, 36.2 to idle
az        0 to 21.1
fb        idle to 5.0, 21.2 to idle
tx        12.1 to 14.0
pga_rst   idle to 11.0, 21.2 to 26.0, 36.2 to idle
hr        11.2 to 12.0
hs        19.0 to 21.0
lr        26.2 to 27.0
ls        34.0 to 36.0
========  ==========================================

fd is released at 4 us with the loop still closed, so the reset switch's
charge and kT/C land on the auto-zero capacitor through the follower. The
loop opens at 5 us, the PGA is released at 11 us and the high reference is
held at 12 us. The transfer gate then moves the packet onto fd, and the
open-loop column, which the gate's feedthrough drives into its clip while
the gate is on, settles for 7 us before hs is held. At 21.2 us the loop
closes, the PGA samples the unity signal, and lr is held at 27 us. fd is
then reset, and ls holds the PGA's output for the reset level at 36 us. An
unselected pixel keeps fb closed and az open, so it loads the column with
its junctions alone.

While rst_n is low the sequencer holds rst and tx closed. The transfer gate
then drains its own source island on pd into fd, which is held in reset.
rst_n must be low while the supplies come up and for one row (40 us) after,
so that the first row finds the island as every later row does. Without it
the gate's first edge lifts the empty island of a fresh photodiode above
its own channel, and no small packet moves until a packet of over
1,000 e- has arrived (``doc/notes/small_packet_power_up.rst``). The reset
drains the island as deeply as about 20 dark rows do, so the first packets
after it land short, 8,000 e- by 1.3 to 1.8 % (transfer bench).

4.2 Ranges
----------

In the high range the held output is 2 A q N / C_FD for N electrons on fd,
where C_FD is the open-loop capacitance of fd (2.33 to 2.53 fF from a test
charge on fd, model bench at each corner, extracted core). The high
range's full scale is the PGA's span above vcm divided by that gain,
406 e- at typical (model, make curves). In the unity range the output is
2 q N / C_FD(unity), with C_FD(unity) 2.13 to 2.20 fF, up to 11,100 to
11,400 e- at fd, where ls reaches the PGA's lower limit (model bench at
each corner, extracted core, section 7). A reader takes the high range up
to its full scale and the unity range above it.

A packet is read correctly only if it arrived while fd was held in reset.
Light that reaches a pixel after fd leaves reset in its own row is not
read correctly. A pixel lit through its own read fills its well and spills
into fd before the reference samples are held, so it reads low in the high
range, or low or dark in both ranges once it overfills. The range must
therefore be chosen from the unity output, because the high range alone
cannot tell such a pixel from a dim one.

A packet first refills what the dark rows before it drained from the
transfer gate's source island, so a small packet reaches fd only in part,
and the less the longer the darkness before it. Of a 200 e- packet, 129 to
142 e- reach fd after a lit row and two dark rows, 100 to 114 e- after a
row of four unity full scales and a dark row, 80 to 119 e- after the
power-up reset and two dark rows, and 26 to 67 e- after a lit row and
about 200 dark rows (ratio bench at the five corners, extracted core).
Packets of 2,000 e- and 8,000 e- after small packets move within 0.6 %
(transfer bench).

The unity range samples its signal before its reset, so the kT/C noise of
the two resets is not correlated and stays in lr - ls. It is
sqrt(2 k T C_FD(unity)) / q, 26 e- rms at typical (model, make curves). The high range's
double sampling removes its reset noise.

5. Electrical characteristics
=============================

The following table gives every row of the specification and of the
project at each corner where it is judged, with its limit and its margin at
the worst corner. The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss,
3.0 V, -40 C), slow_hot (ss, 3.0 V, 105 C), fast_cold (ff, 3.6 V, -40 C) and
fast_hot (ff, 3.6 V, 105 C), with the kit's matching resistor and capacitor
corners. The core (pixel, colbias, pga, hold) is simulated from its
extraction (Magic, capacitance only), and the level shifters and kit
buffers from their schematics. A row with figures at one corner is judged
there alone. Rows judged at two logic supplies show the worse of the two.
The noise figures are estimates from .noise with the double-sampling
transfer, because ngspice has no periodic noise analysis. The figures come
from the last clean-clone CI run (``bash .ci/run``), written into the table
by ``benches/datasheet_table.py``, and a negative margin marks a row that
is not met (section 11).

.. include:: electrical.rst

The gain ratio on the core alone, with its switches driven from the
testbench (signoff/core.toml, kind analog), reads as in the ratio bench
above, from the same deck, and is not read after darkness either. DRC and
LVS of core and of each of its four blocks are clean.
The crossed corners (ss with bcs passives, ff with wcs passives, sf at 105
C, fs at -40 C, ff at 3.0 V and 105 C, ss at 3.6 V and -40 C) are held in
signoff/crossed.toml. Every row there holds except the idle pixel load
(3.22 to 3.42 fF) and the gain ratio rows; the noise reads 1.53 to 2.59 e-.
The ratio reads 19.5 to 26.2 after lit rows and 18.1 to 27.8 after an
overload, and as at the five corners no ratio is read after darkness (26 to
67 e- on fd) nor after the power-up reset at 105 C (80 to 83 e-).

The whole channel, with the co-simulated sequencer acting, reads its first
dark row after the power-up reset at 7.3 to 14.5 mV in the high range and
within 0.6 mV in the unity range at every corner and logic supply, and a
1,250 e- packet clips the high range at 1.27 to 1.86 V (channel bench,
eleven runs).

6. Noise
========

The high-range noise is the held core's output noise from .noise, weighted
by the double sampling at the 9.0 us between the two samples and referred
to fd by the fd-to-hold gain and the extracted C_FD of the same analysis.
The following figure shows the density at fd at typical, from the model
bench's run that ``make curves`` makes. It falls with
frequency over the whole band that the double sampling passes, as flicker
noise does, and the double sampling suppresses what lies below about
20 kHz.

.. image:: noise_spectrum.png

The core is held with vrst at its 2.45 V reference and with fd and inn at
the levels of a dark row just before its reference is held, the row's
switches driven through the channel's kit buffers and level shifters, so
the off reset devices carry what fd's distance from vrst drives through
them. fd sits 41 mV below to 3 mV above vrst there at the five corners and
the six crossed ones (Pixel, section 1; noise bench, CI run). The estimate
is 1.89 e- rms at typical and 2.52 e- rms at slow_hot, where C_FD is
largest (2.61 fF), and 1.53 to 2.59 e- at the crossed corners, ss_bcs the
worst (noise bench, CI run, extracted core). It leaves out the noise of the
transfer itself. At each transfer the gate drains its own source island on
pd in subthreshold, a soft reset whose noise .noise cannot show and the
double sampling does not remove, and that noise rides on every packet that
the gate moves. The unity range's noise is its reset kT/C, 26 e- rms at
typical (section 4.2).

7. Transfer and dynamic range
=============================

The following figures come from the channel model (section 8) with the
figures of the model bench at typical, by ``make curves``. The signal is
the charge moved onto fd. The first shows the dark-subtracted held output
of each range.

.. image:: transfer.png

The second shows the SNR of each range against signal, from 128 model rows
a level with the packet's shot noise and the model's seeded noise. The high
range follows the shot-noise limit up to its full scale of 406 e-, where
the reader changes to the unity range. Near there the unity range reads
about 18 to 21 dB against about 24 dB in the high range, because it
carries its reset kT/C noise (doc/curves.txt holds the figures).

.. image:: snr.png

The dynamic range is the unity full scale over the high-range noise from
.noise. The PGA's lower limit is the output at which it falls 1 % short of
its straight line while the bench drives its column up slowly with the
pixel unselected (0.08 to 0.15 V). The unity full scale is the charge on fd
at which ls reaches that limit, on the secant of the unity output through a
transistor row that carries 10,000 e- on fd. The model bench gives 11,000
to 11,400 e- and 73.0 to 77.1 dB (73.0 dB at slow_hot, where the noise is
highest), so the 72 dB stretch row is met at every corner (model bench,
clean-clone CI run, extracted core). The bench photodiode's full well
(8,160 e- at fast_hot to 10,840 e- at slow_cold) is not part of this
figure.

8. Channel model
================

``rtl/channel_model.sv`` is a real-number SystemVerilog model of the core
with the sequencer's controls as its pins. The feedback switch fb selects
the range. Its equations are those of the circuit:

- fd steps by the charge on it over C_FD of the range (open loop or unity
  gain), and each reset release adds the kT/C of the unity capacitance.
- The column follows as COL_OPEN + A (fd - fd at the loop's opening) with
  the loop open, or as fd plus the follower's offset in unity gain, within
  its clip, with first-order settling of tau.
- The PGA holds vcm plus its offset in reset and otherwise multiplies the
  column's change by minus its measured closed-loop gain, with its measured
  drift, within its measured output limits. Each hold node tracks the PGA
  while its control is high.
- The high range adds a seeded Gaussian term of the measured noise at the
  transfer.

Every parameter comes from a block run on the extracted core at the same
corner, and none of them from the row that the model is compared with. The
model bench (``benches/model.py``) runs the following decks in turn.

================================  ==============================================
Deck                              Parameters
================================  ==============================================
``benches/model_transfer.sp``     charge on fd in a dark row and in the 200 e-
                                  row, with the compared rows' packets (dark,
                                  lit row, two dark rows, 200 e-) and the
                                  feedback switch held closed, counted by a test
                                  charge on fd in the same run
``benches/model_block.sp``        C_FD of each range from test charges on fd
                                  with the photodiode empty; A as the column's
                                  step over fd's step for a test charge of the
                                  size that the transfer run counted, put on fd
                                  as the transfer gate falls; tau from the
                                  column settling after it; the column's clips,
                                  levels and the follower's gain
``benches/model_pga.sp``          the PGA's closed-loop gain, offset and drift
                                  at the hold bank, from a bench column with
                                  the pixel unselected, and its output limits
                                  from slow column ramps
``benches/noise_core.sp``         high-range noise from .noise of the core held
                                  at the test-charge row's levels, vrst at its
                                  reference
``benches/model_row.sp``          the compared rows, which feed nothing into
                                  the model
================================  ==============================================

The model then runs in Icarus under the row sequencer with those figures,
and its high-range output for the 200 e- row is compared with the
transistors' hold bank. The bench prints beside it the charge that landed
on fd in the compared row (moved_e, its fd step times the open-loop C_FD)
and the charge that the model put there (model_moved_e). The following
table gives the figures of each corner (signoff sim signoff/channel.toml
model --corner CORNER, one corner at a time, extracted core).

.. include:: model_table.rst

The model lies within 0.33 to 1.49 % of the transistors against the 3 %
limit (1.49 % at slow_cold, clean-clone CI run). Most of the difference is
the charge on fd. The unity-gain transfer run counts from 2.0 e- fewer to
1.5 e- more than the compared open-loop row puts on fd (143.0 against
145.0 e- at slow_cold, ``doc/notes/model_unity_transfer.rst``). A 200 e-
packet after a lit row and two dark rows puts 0.62 to 0.70 of itself on fd
above a dark row's charge, because it first refills what the dark rows
drained from the transfer gate's source island, and the model takes that
share from the transfer run as it is.

The PGA's gain in the model is the gain of the PGA run, so a slip in C1 or
C2 no longer shows as a disagreement. It is held instead by its own row
(pga_gain, 1.96 to 2.04), and the pixel OTA's open-loop gain by the
architecture's budget (pixel_open_loop_gain, 20 to 40, and
pixel_gain_per_cfd, at most 14 per fF).

9. Row sequencer
================

``rtl/row_sequencer.sv`` is checked by its own testbench around the channel
model (``benches/logic_tb.sv``), which compares every control at every clock
of several rows with the table of section 4.1, checks the one clock of
non-overlap and the four held outputs of a dark row and a 200 e- row, and
reports no error. A reset test in Icarus (``benches/reset_tb.sv``) finds no
unknown output on any clock after reset. In reset the sequencer holds rst
and tx closed (section 4.1).

The sequencer goes through the stock OpenROAD flow with the kit's
sg13g2_stdcell library (``flow/run.py``) at a 10 MHz clock, with slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate. The
routed block has a worst setup slack of 77.7 ns at the slow corner and a
worst hold slack of 0.106 ns at the fast corner, with no routing or DRC
violation (flow bench, CI run). The kit's whole-chip density and coverage rules report 13 items
on the 141 by 147 um block, which the script prints as a figure of its own
and leaves out of the violation count, because they hold for a filled chip.

10. Layout
==========

The core is drawn by ``layout/core.py`` from the kit's PCells, 94 by 164 um,
with the pixel at the top of the column line, the column bias beside it,
the PGA and the hold bank below. The pixel's pair and mirror are drawn in
rows with shared drains and dummies at both ends, the PGA's pair and mirror
as xm1 xm2 xm2 xm1 with dummies, C1, C2 and the Miller capacitor from one
unit, and the hold capacitors as a common-centroid array. fd is a short
Metal1 island shielded from the column. ``doc/layout.rst`` describes it.

.. image:: core_layout.png

11. Open items
==============

Eight rows are not met and stay listed in signoff/pending with their best
figures from the clean-clone CI run (extracted pixel or core). Six of them
carry three recorded attempts on the extracted netlist (``doc/attempts``).

- The gain ratio is not read after darkness. After a lit row and about 200
  dark rows only 26 to 67 e- of a 200 e- packet reach fd, under the half of
  the packet that the ratio bench needs to read a ratio, because the packet
  first refills what the darkness drained from the transfer gate's source
  island, about C nVT ln(k + 1) after k dark rows. Where the packet is read,
  the ratio is 19.6 to 27.9 after lit rows, 20.1 to 30.2 after an
  overload and 23.3 to 25.1 after the power-up reset. Longer transfer pulses of 3.9 and 5.9 us moved 42 to
  70 e- after darkness (``doc/attempts/gain_ratio_1.rst`` to
  ``gain_ratio_3.rst``).
- After the power-up reset and two dark rows, 80 and 84 e- of a 200 e-
  packet reach fd at slow_hot and fast_hot, so no ratio is read there
  either. A 3.9 us transfer pulse read it at slow_hot, but was not run
  through the other benches, so this row is not claimed out of reach.
- The lag, the charge in the first dark row after a lit row, reads 11.2 to
  24.6 e- against 8 e-. The same island is drained by C nVT ln 2 there, and
  the gate's overlap alone would still leave more than 8 e- at 105 C.
- A 200 e- packet after one and after three dark rows lands at 74 to 80 %
  and 61 to 72 % of a known charge on fd, against 2 %, for the same reason.
- The transfer bench's worst error is 33.9 to 36.1 % against 2 %, set by
  its 200 e- packets after dark rows. 2,000 and 8,000 e- after small packets
  move within 0.6 %, and 8,000 e- right after the power-up reset lands 1.3
  to 1.8 % short.
- An unselected pixel loads the column with 3.22 to 3.40 fF against 3 fF,
  set by the drawable 0.3 um switches and their wiring.
- fd leaks 24.4 fA at fast_hot against 10 fA, set by the drain junctions
  of the transfer gate and the reset NMOS on fd. Its three attempts ran on
  the schematic, so this row is not claimed out of reach. The noise row
  holds with it.

The dark level after lit rows (7.8 e- at worst, slow_hot) and the dark row
after four unity full scales meet their rows at every corner.

The noise stretch row of 1.5 e- is printed and not met (best 1.58 e- at
fast_cold). The dynamic range's stretch row of 72 dB is met at every corner
(73.0 dB at slow_hot, model bench).
