Transfer bench, attempt 3
=========================

Netlist: the extracted pixel with the transfer gate drawn 0.60 um long
instead of 0.45 um (``TRANSFER`` in ``layout/pixel.py``), extracted and run
by ``signoff sim signoff/channel.toml transfer --corner CORNER`` at the
five corners.

Change: a longer gate, for a steeper subthreshold slope and more room
between the pd pad and fd's Metal1 line. The extracted wiring on pd became
9 aF to tx, 31 aF to vss, 12 aF to fd, 5 aF to the tail and 2 aF to vdda.

Result: transfer_error_pct 30.5 % at typical and 27.3 % (fast_cold) to
32.6 % (slow_hot) at the five corners, against 32.9 to 37.8 % with the
0.45 um gate. At typical a 200 e- packet after two dark rows moved
139.0 e-, one after a bright row 152.4 e-, 2,000 e- moved 1,999 e- and
8,000 e- moved 7,983 e-. The second dark row after a lit row moved more,
11.9 e- against 10.0 e- at slow_hot, and the gate's channel potential
(tg_channel deck with l=0.6u) fell to 1.32 V at slow_cold and 1.63 V at
fast_hot, which leaves 0.32 V above vpin and 0.12 V below fd. The gate
stays at 0.45 um, because the gain is a sixth of the miss, the dark charge
rises, and the longer gate was not run through the channel's other
benches.

Analysis
--------

The three attempts bear out the lag of the source island. After the gate
falls, the island keeps draining along the gate's subthreshold curve, so a
packet that follows k dark rows first refills what they drained and loses
about C nVT ln(k + 1). The island on the drawn pixel holds 0.25 fF at
typical (junction 0.088 fF, the gate's overlap 0.104 fF, wiring 0.061 fF,
extracted_pixel bench), and the photodiode bench gives nVT = 28.5 mV for the
gate alone (its lag of 23.7 e- after a lit row on 0.19 fF). That predicts
50 e- lost after two dark rows, and 71 e- was lost. The rest comes from the
12 to 15 aF between pd and fd: when fd is reset after a bright row it rises
by 0.58 V and draws about 54 e- out of pd, which the next small packet
refills, so a 200 e- packet read low after a bright row too.

Meeting 2 % of 200 e- (4 e-) after two dark rows needs C below 0.017 fF,
a sixth of the gate's own overlap, so no drawable transfer gate reaches it.
The best figure is 27.3 to 32.6 % over the corners (attempt 3), and the
landed gate reads 32.9 to 37.8 %. Packets of 2,000 e- and 8,000 e- move
within 0.4 % at every corner.

These runs had the pinning level at 1.0 V. At the landed 1.2 V the 0.60 um
gate's channel would lie only about 0.12 V above the pinning level at
slow_cold, a further reason the 0.45 um gate stays.
