=============================
cit-pixel design review table
=============================

1. Findings on the plan
=======================

The channel plan was read by reviewers who had no part in it, with the
specification and its limits. Each finding below was worked through by hand
with the kit's model parameters, and the plan was changed before any
circuit was drawn. The table gives the failing case, its severity, the fix
and the bench or run that now covers it.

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
       capacitance.
     - noise bench at every corner, on the schematic fd capacitance.
       Pending with the drawn core for the extracted capacitance.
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
     - Pending. Needs the drawn core and its extraction.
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
     - A configuration of kind analog for the drawn core, running the
       ratio, linearity and settling benches on its extraction, with the
       noise bench's fd capacitance taken from it.
     - Pending until the core is drawn.
