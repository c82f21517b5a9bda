Transfer bench, attempt 2
=========================

Netlist: the extracted pixel of attempt 1, from the deck and cells that
``signoff sim signoff/channel.toml transfer --corner typical`` wrote, run
again with vtg raised from 2.1 V to 2.3 V.

Change: a higher transfer gate level, which raises the channel potential by
about 0.2 V and drains the source island further in every transfer.

Result (typical): transfer_error_pct 35.5 % against 35.6 % at 2.1 V. A
200 e- packet after two dark rows moved 129.0 e-, one after a bright row
140.1 e-. The lag of the island follows the gate's subthreshold slope and
not its level, so vtg does not bear on it, and 2.3 V would take the channel
above fd at the unity full scale at fast_hot (tg_channel bench, 48 mV of
margin at 2.1 V).
