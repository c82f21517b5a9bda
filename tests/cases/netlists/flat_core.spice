* cells as signoff writes them, core extracted flat
.subckt core vdda vss vrst col
m1 xpix_mir xpix_fd xpix_tail vss sg13_hv_nmos w=1.6u l=0.45u
c1 xpix_fd col 3e-18
.ends core
.subckt lvlshift vddd vrail vss in inb out outb
.ends lvlshift
