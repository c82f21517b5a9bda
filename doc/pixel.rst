=====
Pixel
=====

1. Design
=========

``spice/pixel.spice`` is a five-transistor OTA of sg13_hv devices with its
switches. The NMOS pair (1.6/0.5 um, two fingers each) has fd on M1 and
inn on M2. The PMOS mirror (0.8/0.4 um, two fingers) takes its diode on
the M1 side, so the column follows out = A (fd - inn). A select switch
(0.6/0.5 um) joins the tail to the column bias's 10 uA sink. Nothing is
added on fd: its open-loop capacitance is the pair's gate, the switches'
junctions and the wiring, 2.34 to 2.63 fF on the drawn pixel.

The reset is a CMOS pair of the least drawable devices, a PMOS (0.3/0.4 um)
in its own n-well at vrst and an NMOS (0.3/0.45 um) that shares the
transfer gate's fd diffusion. The NMOS is off over most of the rst swing at
vrst = 2.45 V, so it gives back the overlap charge that the PMOS's gate
puts on fd, provided its gate falls as the PMOS's rises. The channel drives
rst from rstb through one inverter, so both gates leave the reset on the
level shifter's fast edge (failure note "Reset edges from the level
shifter"). With those drivers a dark row's fd sits 41 mV below to 3 mV
above vrst just before its reference is held, at the five corners and the
six crossed ones (noise bench, clean-clone CI run, extracted core), so the
PMOS's drain junction is at most 3 mV forward biased. The transfer gate
(0.3/0.45 um) has the photodiode as its source and is driven to vtg = 2.1 V
(section 2). The fb and az switches are PMOS (0.3/0.4 um), and the
auto-zero capacitor is an NMOS of 6.5/6.5 um, about 200 fF.

The main figures on the extracted core are given in the following table.
Each comes from the run that the README's results table names.

======================================  ==================
Figure                                  Value
======================================  ==================
Open-loop gain A at the held level      21 to 27
Open-loop C_FD                          2.34 to 2.63 fF
Gain ratio, high to unity, lit rows     19.6 to 27.9
High-range noise, CDS at 9 us           1.58 to 2.52 e- rms
fd leakage, dark row, fast_hot          24.4 fA
fd-to-column coupling                   none extracted
======================================  ==================

2. Transfer gate and photodiode
===============================

The photodiode is a bench model of a pinned diode and no part of the IP
(``benches/photodiode.inc``). It holds its packet as a charge state with a
well of cwell = 1.15 fF below its pinning level vpin = 1.2 V and 1 aF of
free capacitance above it, so an empty diode gives the transfer gate
nothing to drain. It starts empty at power-up, and the sequencer's reset
holds the gate on with fd in reset, so the gate drains its source island
before the first row (datasheet section 4.1). Near 0 V at pd the gate's
off barrier gives way, and a larger packet spills over the gate into fd,
which is still held in reset while the packet arrives.

The gate's own source island on pd belongs to the pixel and is drawn as
small as the kit allows (section 4). The schematic carries the same source
junction (as = 0.102 um2, ps = 1.28 um). After every transfer the island
keeps draining along the gate's subthreshold curve, so the k-th dark row
after a lit row moves about C nVT ln((k + 1)/k) onto fd and a packet after
k dark rows loses about C nVT ln(k + 1), with C the island's capacitance.
A transfer drains the island to the gate's channel potential, taken as the
pd level at which the gate at vtg, with its drain at 2.45 V, still carries
10 pA. That level must lie below fd at the unity full scale (2.45 V less
0.7 V) and above vpin, which sets vtg.

The figures at the five corners are given in the following table. The
photodiode, channel-potential and transfer figures come from the
clean-clone CI run (signoff run of signoff/channel.toml): ``photodiode``
and ``tg_channel`` on the gate as drawn (one kit device with the drawn
source junction), and ``transfer`` on the extracted pixel. The island's
figures come from ``extracted_pixel`` on the extracted core, in the CI run
at the two cold corners and in ``signoff sim signoff/channel.toml
extracted_pixel --corner CORNER`` runs at the other three.

==========================================  =======  =========  ========  =========  ========
Figure                                      typical  slow_cold  slow_hot  fast_cold  fast_hot
==========================================  =======  =========  ========  =========  ========
Full well (e-)                              9,598    10,839     9,017     9,961      8,158
Empty diode's drain, dark row (e-)          0.12     0.10       0.15      0.10       0.15
Lag of the gate alone, 1st dark row (e-)    23.7     19.3       31.0      18.3       29.3
Channel potential at vtg (V)                1.52     1.36       1.56      1.51       1.70
Margin below fd at 1.75 V (V)               0.23     0.39       0.19      0.24       0.05
Margin above vpin (V)                       0.32     0.16       0.36      0.31       0.50
Island junction (fF)                        0.088    0.094      0.096     0.080      0.082
Island overlap of the gate (fF)             0.104    0.103      0.103     0.106      0.105
Island wiring (fF)                          0.061    0.061      0.061     0.061      0.061
Island total (fF)                           0.253    0.258      0.260     0.247      0.248
8,000 e- right after the reset (e-)         7,872    7,892      7,866     7,897      7,853
200 e- after two dark rows (e-)             128.3    132.0      127.7     132.2      127.7
200 e- after a bright row (e-)              139.4    138.8      145.0     137.0      142.7
2,000 e- (e-)                               1,991    1,991      1,990     1,992      1,991
8,000 e- (e-)                               7,968    7,971      7,987     7,971      7,966
Worst transfer error (%)                    35.8     34.0       36.1      33.9       36.1
==========================================  =======  =========  ========  =========  ========

The small packets miss the transfer row's 2 % by the island's lag, and by
the 15 aF between pd and fd, through which fd's reset after a bright row
draws about 50 e- out of pd. Meeting 2 % of 200 e- after two dark rows
would need an island under 0.017 fF, a sixth of the gate's own overlap.
The row stands as out of reach with three attempts on the extracted pixel
(``doc/attempts/transfer_1.rst`` to ``transfer_3.rst``). The transfer bench
counts in unity gain, where fd's capacitance from a 2,000 e- test charge
holds for every packet size, and an 8,000 e- packet then takes fd to the
unity full scale. Its first packet, right after the 40 us reset, lands
short because the reset drains the island as deeply as about 20 dark rows.

3. Ports
========

The ports of ``pixel`` are listed in the following table.

=======  ======  ==================================================
Port     Dir     Use
=======  ======  ==================================================
vdda     supply  analog supply, 3.0 to 3.6 V
vss      supply  ground and substrate
vrst     in      fd reset level, 2.45 V, and the reset PMOS's n-well
pd       in      photodiode, the transfer gate's source
out      out     column line
coltail  in      column bias sink
sel      in      row select, high selects
tx       in      transfer gate, 0 to vtg
rst      in      reset NMOS gate, high resets
rstb     in      reset PMOS gate, low resets
fbb      in      feedback switch, low closes
azb      in      auto-zero switch, low closes
=======  ======  ==================================================

4. Layout
=========

``layout/pixel.py`` draws the cell from the kit's PCells. The mirror sits
at the bottom beside the vdda rail, the fb and az switches above it, then
the pair and the fd cluster at the top under the vss rail. The pair is drawn
xm1 xm1 xm2 xm2 and the mirror xm3 xm3 xm4 xm4 between dummies, so the xm2
and xm4 drains are each one shared diffusion on a single straight column
line, with the switches' column strip on the same line, and the column
leaves through a 2 um riser at the bottom. fd is one short Metal1 strip from
the xm1 gates' poly bar up to the shared drain of the transfer gate and the
reset NMOS, and no column wire comes above the pair. The photodiode joins
the transfer gate's source contact directly, because any run of pd beside
tx or vss adds to the island's lag. The source diffusion is the PCell's one
contact (0.34 by 0.30 um), pd is a single Metal1 pad of the area rule's
0.09 um2 over it, shifted away from the gate, and the tx contact sits
0.5 um up and left of that pad. The core labels pd on a copy of the pad.
The island's wiring extracts as 61 aF (8 aF to tx, 29 aF to vss, 15 aF to
fd and 9 aF to the tail). The cell is shown in
``doc/pixel_layout.png``, made by ``layout/plot.py`` from the GDS that
``make layout`` writes.
