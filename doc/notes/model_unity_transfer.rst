Landed charge in unity gain against open loop
=============================================

The model takes the charge that lands on fd from a transfer run in unity
gain with the compared rows' history (``benches/model_transfer.sp``). It
counts fewer electrons than the compared open-loop rows put on fd (fd step
times the open-loop C_FD of a test charge), in the dark row before the
packet and in the packet's row alike, as the following table shows (model
bench at each corner, extracted core).

===========  ==================  ==================
Corner       dark row (e-)       200 e- row (e-)
             unity / open loop   unity / open loop
===========  ==================  ==================
typical      11.5 / 13.0         127.5 / 130.7
slow_cold    8.1 / 9.5           135.4 / 139.3
slow_hot     18.5 / 19.7         123.3 / 125.6
fast_cold    7.5 / 8.6           135.2 / 138.5
fast_hot     17.2 / 18.0         123.5 / 125.1
===========  ==================  ==================

The meter is not the cause. The transfer run's own test charge gives a
unity-gain C_FD within 0.1 % of the test-charge row's at every corner. The
likely cause, which no separate run has checked, is the gate's channel
charge as it turns off. In the open loop the column sits at its upper clip
while the gate is on, so fd has no bootstrap from the follower at that
edge and may take a larger share of the channel's electrons than in unity
gain. The model's equations have no term for it, and the model reads 1.6
to 2.9 % low with it against the 3 % limit. A transfer run in
the open loop would repeat the compared rows, and C_FD would then cancel
out of the model's prediction, so the unity-gain count is kept and the
difference is printed (moved_e against model_moved_e).
