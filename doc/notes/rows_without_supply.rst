Rows whose decks use no analog supply
=====================================

The first clean-clone CI run ended its spec check in an error for the
photodiode_dark_drain, photodiode_full_well, tg_margin_fd and tg_margin_pin
rows, because the photodiode and tg_channel decks never use {vdd}, which
the corners set. Both decks hold one transfer gate between fixed fd, vtg
and pd or vpin levels, and no device of theirs sits on vdda. Each of the
four rows now gives that as its reason, which the sign-off prints as a
note, and the second CI run measured all four at every corner.
