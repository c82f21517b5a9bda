fd reset draws charge out of pd after a bright row
==================================================

After an 8,000 e- row the transfer bench's next empty row moved only
6.4 e-, while the island's lag predicts about 30 e-, and a 200 e- packet
after a bright row moved 139 e- (extracted pixel, typical). The drawn pixel
has 15 aF between pd and fd, mostly the two Metal1 contact strips across
the gate. When fd is reset after a bright row it rises by about 0.58 V and
draws 54 e- out of pd through that capacitance, which lifts the island
above the level that the last transfer left, so the next dark transfer
drains less and the next small packet first refills it. The charge comes
back when fd falls by as much in a later bright transfer. No change was
made, because the two strips are set by the least gate length and the
source contact; the 0.60 um gate of transfer attempt 3 cut the coupling to
12 aF.
