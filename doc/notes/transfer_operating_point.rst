Transfer bench operating point at the cold corners
==================================================

The first clean-clone CI run noted for the transfer bench that its
operating point converged only through ngspice's transient fallback, at
slow_cold and fast_cold (gmin and source stepping both failed in the
run logs). The deck applied every supply at its full level at t = 0, with
fd, inn and caz floating behind open switches.

Every supply and the reference current now ramp up from zero over 100 ns,
as in the row testbenches, so the operating point is the trivial one. The
slow_cold run then shows no stepping at all, and the figures are unchanged
within 0.1 % (transfer_error_pct 35.09 % at slow_cold, 35.01 % at typical,
signoff sim signoff/channel.toml transfer, extracted pixel).
