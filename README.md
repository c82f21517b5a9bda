# cit-pixel

cit-pixel is one column of a dual-range pixel readout on IHP SG13G2. An in-pixel five-transistor OTA reads each charge packet twice in the same 40 us row: open-loop first (high range, gain A of the OTA), then in unity-gain feedback (unity range). A column PGA at a gain of 2 performs the analog correlated double sampling, and a hold bank keeps four samples (hr, hs, lr, ls) for a later column ADC. A SystemVerilog row sequencer, co-simulated in ngspice, drives every switch through kit standard-cell buffers and 1.2 V to 3.3 V level shifters.

The high output is hs - hr and the unity output is lr - ls, so both are positive for a packet.

## 1. Block diagram

```
             vrst     vdda                        vcm            column ADC (later)
              |        |                           |                  ^ ^ ^ ^
  PD model  [rst]   +--+------------+         C2   |                  | | | |
  (bench) --[tx]-fd-+ M1   M2 +-inn-+-[az]-caz  +--||--+          +---------------+
                    |  5T OTA |                 |      |          |   hold bank   |
                    +--+------+--[fb]--+        +-[pr]-+          | 4 x 1 pF MIM  |
                       |out            |        |      |          | CMOS switches |
                       +------col------+--C1--inv  PGA +--pga_out-+ hr hs lr ls   |
                       |tail      1 pF load     2-stage Miller    +---------------+
                      [sel]       (bench)
                       |coltail
                colbias (cascoded NMOS sink, iref from bench)

  clk --> row_sequencer (SV, d_cosim) --> kit buffers (vddd) --> 10 level shifters --> switch gates (vdda)
```

The blocks are listed in the following table.

| Block | File | Contents |
|---|---|---|
| pixel | spice/pixel.spice | 5T OTA, PMOS reset, NMOS transfer gate, PMOS fb and az switches, NMOS auto-zero capacitor, 2.1 fF MIM on fd |
| colbias | spice/colbias.spice | wide-swing cascoded NMOS mirror from iref, 10 uA column tail, PGA bias gates |
| pga | spice/pga.spice | two-stage Miller OTA, C1 = 400 fF, C2 = 200 fF, CMOS reset switch |
| hold | spice/hold.spice | four 1 pF cap_cmim behind CMOS transmission gates |
| lvlshift | spice/lvlshift.spice | cross-coupled level shifter with output inverters, both polarities |
| core | spice/core.spice | pixel, colbias, pga and hold with estimated wire loads |
| channel | spice/channel.spice | core, kit control buffers on vddd and ten level shifters |
| row_sequencer | rtl/row_sequencer.sv | 400-clock row, ten switch controls from flip-flops |

Block notes are in doc/ (pga.rst, hold.rst, lvlshift.rst, sequencer.rst), the design review table is doc/design_review.rst, and each design failure met so far has a short note in doc/notes/.

## 2. Results

RESULTS_TABLE

Rows not met yet, and parts not built yet, are listed in signoff/pending, which CI prints.

## 3. Tools

The project needs these tools on PATH: ngspice 45 with XSPICE and d_cosim, Verilator (for `ngspice vlnggen`), make, g++, Python 3 with pytest, the IHP SG13G2 PDK under $PDK_ROOT, and **signoff**, the sign-off command. signoff runs every bench at every corner and sample and judges each figure against the specification's limits in signoff/channel.limits.toml. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4. Commands

Run the whole channel at the typical corner and print what it read (a dark row and a bright row, with the sequencer acting):

    make channel

Run the tests of the project's measurement code:

    make test

The whole sign-off, as CI runs it, is `make signoff` (or `bash .ci/run`, which also installs what it needs and runs the tests).
