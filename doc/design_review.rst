=============================
cit-pixel design review table
=============================

1. Findings on the plan
=======================

The channel plan was read by reviewers who had no part in it, with the
specification and its limits. Each finding below came from reading the plan
and calculating its cases with the kit's model parameters. No circuit was
simulated for them, and the plan was changed before any circuit was drawn.
The table gives the failing case, its severity, the fix and the bench or
run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - fd released on the edge that opens the loop. Reset injection of 13
       to 60 mV on fd, multiplied by A, clips the column, so hs equals hr
       and the ratio reads near zero.
     - blocker
     - fd is released at 4 us with fb and az still closed. fb opens one
       microsecond later and leaves only its own injection on caz.
     - ratio and channel benches print the column at the end of the high
       reset phase (col_reset_v). The project's rows hold it between
       1.6 V and vdda - 0.4 V at every corner.
   * - 2
     - Photodiode model that never moved the packet. A collapsing diode
       followed the gate's edge, and a gate driven to vdda shared the
       packet between pd and fd.
     - blocker
     - Transfer gate on its own vtg rail with its channel below fd. The
       bench photodiode is a pinned well (section 2, case 1).
     - transfer bench, 0, 200, 2,000 and 10,000 e- within 2 % after
       dark and bright priming rows, at every corner. Unmet, listed as
       pending: the 2,000 and 10,000 e- packets move within 0.5 %, but
       an emptied pd keeps creeping under the gate and the small packets
       miss by 8 to 25 % (transfer bench, every corner, schematic).
   * - 3
     - No operating point for the noise analysis. fd and inn float in
       the high-range state, so .op puts the column at a rail.
     - major
     - Bench-only 1 GH inductors from vrst to fd, from the column to
       inn and from the PGA output to its inverting node.
     - noise bench refuses to print noise_e unless the column is within
       20 mV of the transient's auto-zero level and the fd-to-hold gain
       is within 10 % of the transient's.
   * - 4
     - Noise budget low by about 2x at fast_hot with a 2 um2 pair.
     - major
     - Input pair near W/L = 1.4/0.75 um for about 4 fF open-loop fd
       capacitance, later 1.6/0.5 um at about 2.4 fF (finding 9).
     - noise bench at every corner, on the extracted core's fd
       capacitance.
   * - 5
     - Idle pixels hung caz on the column (200 fF each).
     - major
     - An unselected pixel keeps az open, so caz is off the line. The
       plan's fb-open idle state let M2 drive a column below about 1.7 V
       (1.55 uA a pixel at 1.5 V, idle_column bench, typical, schematic),
       so fb stays
       closed in idle and the fb and az switches are minimum devices.
     - idle_column bench, at most 3 fF and 0.01 uA a pixel at every
       corner.
   * - 6
     - fd-to-column coupling had no budget. 0.15 fF latches the pixel.
     - major
     - Coupling held at 0.01 fF, fd routed away from the column.
     - extracted_pixel bench at slow_cold and fast_cold on the extracted
       core, with the project's row (A - 1) Cc at most 5 % of C_FD, and
       the layout fault that drops the column over fd.
   * - 7
     - Settling budgeted from the wrong start. The column settles from
       its clip after the transfer.
     - minor
     - Budget from the fall of tx, tau at slow_hot at most 1.2 us.
     - settling bench prints tau_us and the column 0.1 us after tx
       falls. The project's row holds tau_us at slow_hot.
   * - 8
     - Unity output taken as ls - lr came out negative.
     - minor
     - High output is hs - hr, unity output is lr - ls.
     - ratio bench prints both packet outputs, required positive, and
       the measurement tests check that a swapped sign is caught.

2. Cases from a second reading
==============================

A second reading of the plan found three more cases. Each was simulated
on the shortest bench that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A linear 10 fF photodiode never empties. The transfer gate ends
       in subthreshold and pd creeps up as VT ln(t), so a dark row moves
       about 1,100 e- and a 200 e- row only about 100 e- more.
     - blocker
     - The bench photodiode is a pinned well, the inversion channel of a
       kit NMOS under a fixed gate. It holds about 10 fF of electrons and
       collapses once empty, at a pinning level below the transfer gate's
       channel.
     - transfer bench with 0 and 200 e- after dark and after bright
       priming rows. The lag of a linear diode is gone, and what remains
       (15 to 26 e- after a bright row, transfer bench, schematic) comes
       from the 0.2 fF left on an empty pd, listed as pending.
   * - 2
     - Gain ratio read with dark offsets in it. A true ratio of 9.0 can
       read 11.2 with a -5 mV unity offset.
     - major
     - The ratio bench runs a dark row and a 200 e- row from the same
       primed state and divides the dark-subtracted outputs.
     - ratio bench, and the measurement test that reads the case's
       figures back as 9.0.
   * - 3
     - Rows specified on the extracted layout are judged on the
       schematic only.
     - major
     - The channel configuration simulates the drawn core from its
       extraction, and a configuration of kind analog for the core
       judges its DRC, LVS and the gain ratio on the core alone.
     - signoff run of both configurations; every bench that includes
       core reads the extracted netlist.

3. Findings on the first build and the updated plan
===================================================

The landed first build was read (netlists, the channel bench's waveforms at
typical, the CI run's noise spectra and logs), one overload case was
simulated at typical, and the updated plan was read and calculated by one
more reviewer who had no part in it. The fixes below were then made in the
circuits and benches, and each is covered by the bench or run named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A 2.1 fF MIM on fd gave C_FD of 3.4 to 4.1 fF, and flicker noise
       in electrons scales with it. About 35 fA of fd leakage at 105 C
       added about 1.4 e-. The noise row failed at both hot corners.
     - major
     - No capacitor on fd, pair 1.6/0.5 um near the flicker optimum,
       mirror gm under half the pair's, reset PMOS in its own well at
       vrst and a CMOS reset that leaves fd near vrst.
     - noise bench at every corner on the extracted C_FD (printed as
       fd_cap_ff), and the fd_leakage bench and row at fast_hot
       (pending at 22.6 fA with three recorded attempts).
   * - 10
     - The settling bench compared with rows four times slower, so fd
       leakage and hold droop counted as settling (1.14 % at slow_hot).
     - major
     - Each held sample's exponential tail is fitted at its hold
       instant with a ramp beside it, and the drift is printed apart.
     - settling bench at slow_hot, and the measurement tests with a
       known exponential and ramp, both edge signs, a swapped window
       and a garbled file.
   * - 11
     - After an overload the next dark row read 439 mV in the unity
       range, because the bench photodiode kept what one transfer could
       not move.
     - major
     - Bench photodiode with a full well near the unity full scale that
       spills over the gate's off barrier, packets that arrive while fd
       is in reset.
     - overload bench and row at every corner, pending with three
       recorded attempts: the bench photodiode's lag and the charge that
       fd cannot take in one transfer.
   * - 12
     - A model built from small-signal figures cannot agree within 3 %.
     - blocker
     - The model takes the charge that lands on fd in the transfer, C_FD
       of each range as a known test charge over its fd step, and A as a
       secant over the column's span, all from one transistor row
       sequence on the extracted core at the corner.
     - model bench at every corner with the model_agreement row (0.01 to
       0.34 %, sign-off run, extracted core), and the planted fault that
       draws C1 as one unit.
   * - 13
     - The reset injection doubles with the smaller C_FD and lifts the
       column above vdda - 0.4 V.
     - major
     - CMOS reset, vrst at 2.45 V, both gates switched on one edge.
     - column_reset_level and column_reset_headroom rows at every corner.
   * - 14
     - A dark row moved 14 to 25 e-, which at the higher conversion gain
       exceeds the channel bench's 50 mV dark limit, and A above 14 C_FD
       clips 200 e- at slow_cold.
     - major
     - The dark rows are read while the bench photodiode is still empty
       from power-up. A is 21 to 27, under 14 C_FD, and the ratio bench
       prints the room to the PGA's clip.
     - channel bench at every corner and logic supply, and the project's
       high_clip_margin row.
   * - 15
     - Probes into a nested extracted core are not renamed.
     - major
     - core sits at the testbench's top level, and noise.py and
       extracted_pixel.py write the flat names themselves when the
       netlist holds an extracted core.
     - every bench on the extracted core, and the measurement tests of
       the renaming.
   * - 16
     - CI passes 30 minutes once the core is drawn.
     - major
     - A core-level row testbench with the switches driven from the
       testbench, at reltol 1e-4, for mismatch, noise, linearity,
       settling, overload and the gain ratio; the channel bench reads
       three rows.
     - the CI run's measured time in the README.
   * - 17
     - Switches 0.15 um wide cannot be drawn.
     - major
     - Every hv device at 0.3 um or wider and at the kit's least length.
     - LVS of core and of every block.

4. Findings on the model and the sequencer
==========================================

The model bench, the sequencer's testbench and their first runs were read
again as the first build was. Each case below was seen in a run or in the
sequence table, and the fix is in the landed files.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The charge through the transfer gate's source side is not the
       charge on fd. An ammeter at pd gave 65 e- for the 200 e- row above
       the dark row where the fd step gave about 112 e-, so C_FD read
       1.31 fF (model bench, typical, extracted core).
     - major
     - A known 100 e- test charge on fd in each range gives C_FD, and the
       transfer's charge is C_FD times its fd step.
     - model bench at every corner (doc/notes/model_transfer_charge.rst).
   * - 19
     - The column's -3 dB point in AC gave tau of 0.62 us at typical and
       0.70 us at slow_hot, where the column settles at 0.86 and 1.03 us,
       because fd follows the column by about 1.1 % in the open loop.
     - minor
     - tau from the column's settling after the transfer in the
       transistor row.
     - model bench's tau_us against the settling bench's open-loop tau
       (1.03 and 1.02 us at slow_hot).
   * - 20
     - az opened on the clock edge that takes hs, with fb still open. Its
       charge on inn is multiplied by A into the column, and the order of
       the two level shifters' edges within a clock is not kept.
     - major
     - az opens one clock after hs is taken, fb and pga_rst close one
       clock later.
     - sequencer testbench against the phase table; settling, ratio and
       channel benches on the new timing.

5. Findings on the specification build
======================================

The build that met or listed every row of the specification was read again
as a designer reads a landed block: its netlists and testbenches, the logs
of every bench and corner of a clean-clone CI run, the model bench's
algebra, the transfer gate's channel potential in short DC runs, and short
runs of the overload and ratio benches with vtg lowered. Findings 21 to 30
were found in that reading and finding 31 in the plan for the column ADC.
Each fix is in the landed files.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The model agreed with the transistors by construction. It took the
       moved charge, A and tau from the very 200 e- row that it was
       compared with, so its output was twice that row's column swing,
       and halving the pixel's gain moved the error by 0.1 %.
     - blocker
     - Every parameter comes from a block run that shares no row with the
       compared row: a unity-gain transfer run with the same row history,
       test charges on fd for C_FD and A, tau from the test charge's
       settling, the PGA's gain from a run of the PGA alone, and noise
       from .noise of the held core.
     - model bench at every corner (model_agreement row).
   * - 22
     - The fault that had to move a model figure moved none. C1 drawn as
       one unit halved the transistors' output, while the model held
       C1/C2 as design constants.
     - major
     - The model's PGA gain is measured. A pixel pair drawn 0.6 um wide in
       schematic and layout moves the model's open-loop gain A to 18.5,
       and C1 as one unit moves the PGA's gain to 1.00.
     - faults pixel_pair_width (pixel_open_loop_gain row) and
       pga_c1_one_unit (pga_gain row).
   * - 23
     - The channel bench's dark check could not fail. Its dark row was read
       before any packet, while the old bench photodiode was parked at
       vrst. A dark row two rows after a lit row read 51 to 91 mV high.
     - blocker
     - The dark level is judged in the sixth dark row after a lit row, and
       the channel bench's comment says that its own dark row is read at
       power-up.
     - dark_after_lit bench at every corner (dark_after_lit and
       dark_after_lit_outputs rows).
   * - 24
     - The bench photodiode was not pinned. About 0.35 fF above its pinning
       level was drained along the gate's subthreshold curve, so a 200 e-
       packet after dark rows landed at 0.51 to 0.65 of itself.
     - major
     - A bench-only charge-state photodiode with 1 aF above its pinning
       level, empty from power-up. The transfer gate's own source island
       is drawn at its least (about 0.25 fF, of which 61 aF is wiring).
     - photodiode bench (photodiode_dark_drain and photodiode_full_well
       rows); extracted_pixel bench prints the island's capacitance.
   * - 25
     - vtg at 2.7 V put the gate's channel above fd beyond about 3,600 e-
       at fast_hot, so the row after an overload moved 290 to 810 e-.
     - major
     - vtg at 2.1 V. The channel lies 0.05 to 0.39 V below fd at the
       unity full scale and 0.16 to 0.50 V above the pinning level of 1.2 V.
     - tg_channel bench (tg_margin_fd and tg_margin_pin rows), overload
       bench at every corner (overload_recovery row, now met).
   * - 26
     - The transfer bench's meter sat outside the drawn source island and
       counted 45 to 55 % of what reached fd. Its three attempts were run
       on a schematic with 0.15 um gates.
     - major
     - Charge is counted on fd, as C_FD from a test charge in the same
       deck times the fd step, in unity gain. Three new attempts were run
       on the extracted pixel.
     - transfer bench at every corner (transfer row, listed with its
       attempts).
   * - 27
     - Figures named for 200 e- carried about 0.6 of the packet.
     - minor
     - The ratio and model benches print moved_e, the charge that landed
       on fd, beside the figures of the 200 e- row.
     - ratio and model benches.
   * - 28
     - The dynamic range was arithmetic on an assumed 0.3 V PGA floor.
     - minor
     - The unity full scale is where ls reaches the PGA's measured lower
       limit in a transistor row, over noise_e from .noise.
     - model bench (dynamic_range, a stretch row).
   * - 29
     - The README's CI time was not that of the last run.
     - minor
     - The README gives the time of the clean-clone run that made its
       figures.
     - README.
   * - 30
     - ``make channel`` failed on a fresh clone, because it did not draw
       the core that the channel's benches simulate.
     - major
     - ``make channel`` draws the layout first, and CI calls it on its
       clean checkout before anything else builds.
     - .ci/run.
   * - 31
     - No drawn transfer gate can move 8 e- or less in the first dark row
       after a lit row. Free capacitance C on pd moves C nVT ln 2 there,
       and the gate's overlap alone gives more than 8 e- at 105 C.
     - blocker
     - The lag is printed as its own figure against 8 e-, with the
       analysis and three attempts. The dark level is judged on a settled
       history, and the model's moved charge comes from a run with the
       compared row's history.
     - dark_after_lit bench (lag row, listed with its attempts).
   * - 32
     - After power-up the empty source island rose above the gate's
       channel, so a 200 e- packet stayed in the photodiode.
     - blocker
     - Reset holds tx on with fd in reset.
     - ratio bench (gain_ratio_after_power_up row).
   * - 33
     - With the shipped level shifters rst fell 1 to 3 ns after rstb rose,
       leaving fd 160 mV below vrst at 3.6 V.
     - major
     - rst follows rstb through one inverter.
     - noise bench, vrst at its reference, at all eleven corners.
