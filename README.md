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

The block notes (PGA, hold bank, level shifter, row sequencer), the design review table and a short note on each design failure met so far are kept under doc/.

## 2. Results

Every figure below comes from one whole run, `signoff run signoff/channel.toml`, on the schematic netlists with estimated wire loads (nothing is drawn or extracted yet). Each row is held at every corner (typical, slow_cold, slow_hot, fast_cold, fast_hot) unless the corner is named, and the worst corner is given. The noise figure is an estimate from .noise with the double-sampling transfer, because ngspice has no periodic noise analysis.

| Row | Limit | Figure (worst corner) | Met |
|---|---|---|---|
| Gain ratio, 200 e-, dark subtracted | at least 10 | 22.0 (slow_hot), 25.7 at best | yes |
| Unity swing at fd, slow_cold | at least 0.7 V | 0.722 V | yes |
| Unity linearity, slow_cold | at most 1 %FS | 0.074 %FS | yes |
| Settling of the held samples, slow_hot | at most 0.5 % | 1.14 % | no |
| High-range dark output, mismatch sigma at fd | at most 0.5 mV | 0.053 mV (30 samples) | yes |
| High-range gain, mismatch sigma/mean | at most 0.08 | 0.0070 (30 samples) | yes |
| High-range noise (estimate) | at most 3 e- rms | 3.85 e- (slow_hot), 2.2 at best | no |
| Power per column, typical | at most 260 uW | 188 uW | yes |
| Channel read errors, typical | 0 | 0 | yes |
| Channel read errors, every corner and logic supply | 0 | 0 (10 runs) | yes |
| Pixel OTA phase margin, unity gain | at least 60 deg | 91.0 deg (fast_cold) | yes |
| PGA phase margin, worse phase | at least 60 deg | 78.6 deg (fast_hot) | yes |
| Column at the end of the high reset | 1.6 V to vdda - 0.4 V | 2.518 to 2.577 V, 71 mV of room (slow_hot) | yes |
| Range outputs of 200 e-, high and unity | positive | 348 mV and 15.7 mV | yes |
| Transfer of 0 to 10,000 e- after priming | within 2 % | 7.8 to 25 % | no |
| Column load of an idle pixel | at most 3 fF | 2.76 fF (slow_hot) | yes |
| Current of an idle pixel into a 1.5 V column | at most 0.01 uA | 1.4e-4 uA (fast_hot) | yes |
| Open-loop column tau, slow_hot | at most 1.2 us | 1.00 us | yes |
| Hold droop over 30 us, fast_hot | at most 1 mV | 0.35 mV | yes |
| Level shifter output errors, 1.08 and 1.32 V logic | 0 | 0 (10 runs) | yes |

At the typical corner the channel bench reads a high-range dark output of 30.5 mV and a unity dark output of 1.2 mV, and a 2,500 e- packet clips the high range at 1.57 V and gives 0.224 V in the unity range. The model, the sequencer's own bench and its flow are not built yet, so their rows have no figure.

Rows not met yet, and parts not built yet, are listed in signoff/pending, which CI prints.

## 3. Tools

The project needs these tools on PATH: ngspice 45 with XSPICE and d_cosim, Verilator (for `ngspice vlnggen`), make, g++, Python 3 with pytest, the IHP SG13G2 PDK under $PDK_ROOT, and **signoff**, the sign-off command. signoff runs every bench at every corner and sample and judges each figure against the specification's limits in signoff/channel.limits.toml. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4. Commands

Run the whole channel at the typical corner and print what it read (a dark row and a bright row, with the sequencer acting):

    make channel

Run the tests of the project's measurement code:

    make test

The whole sign-off, as CI runs it, is `make signoff` (or `bash .ci/run`, which also installs what it needs and runs the tests). It took 37 minutes of sign-off on 8 cores in its last run, most of it in the 30 mismatch samples and the ten corner runs of the channel bench.
