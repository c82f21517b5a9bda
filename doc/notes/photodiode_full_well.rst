Bench photodiode full well below the unity full scale
=====================================================

With cwell at 1.13 fF the bench photodiode held 6,600 e- at fast_hot and
7,450 e- at slow_hot against the unity full scale of about 8,000 e-
(photodiode bench, tx at 0 V, fd held at 2.45 V). The gate's off barrier
gives way with pd between -0.31 V (slow_cold) and 0.06 V (fast_hot), so
the depth below vpin varies by 0.37 V over the corners and no cwell keeps
the full well inside 8,000 to 9,000 e- at all of them. cwell is now
1.39 fF, which holds 8,170 e- at fast_hot and 11,400 e- at slow_cold. vpin
stays at 1.0 V, because raising it would narrow the spread only a little
and take the same from the transfer gate's margin above the pinning level.

Later the pinning level was raised to 1.2 V (see the note on the first
dark row after power-up), and cwell went to 1.15 fF to keep the same depth
in electrons: 8,160 e- at fast_hot and 10,840 e- at slow_cold ("signoff sim
signoff/channel.toml photodiode", both corners).
