# cit-pixel

cit-pixel is one column of a dual-range pixel readout on IHP SG13G2. An in-pixel five-transistor OTA reads each charge packet twice in the same 40 us row: open-loop first (high range, gain A of the OTA), then in unity-gain feedback (unity range). A column PGA at a gain of 2 performs the analog correlated double sampling, and a hold bank keeps four samples (hr, hs, lr, ls) for a later column ADC. A SystemVerilog row sequencer, co-simulated in ngspice, drives every switch through kit standard-cell buffers and 1.2 V to 3.3 V level shifters.

The high output is hs - hr and the unity output is lr - ls, so both are positive for a packet. A reader takes the high range up to its full scale and the unity range above it, and chooses the range from the unity output. Light that reaches a pixel after fd leaves reset in its own row is not read correctly. A pixel lit through its own read spills into fd before the references are held and reads low, or low or dark in both ranges once it overfills, so the high range alone cannot tell it from a dim one. The datasheet is doc/datasheet.rst.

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
| pixel | spice/pixel.spice | 5T OTA (pair 1.6/0.5 um), CMOS reset, NMOS transfer gate, PMOS fb and az switches, NMOS auto-zero capacitor, nothing added on fd |
| colbias | spice/colbias.spice | wide-swing cascoded NMOS mirror from iref, 10 uA column tail, PGA bias gates |
| pga | spice/pga.spice | two-stage Miller OTA, C1 = 400 fF, C2 = 200 fF and the Miller capacitor from one 200 fF unit, CMOS reset switch |
| hold | spice/hold.spice | four 1 pF nodes of four 250 fF cap_cmim units behind CMOS transmission gates |
| lvlshift | spice/lvlshift.spice | cross-coupled level shifter with output inverters, both polarities |
| core | spice/core.spice, layout/core.py | pixel, colbias, pga and hold, drawn as one cell from the kit's PCells |
| channel | spice/channel.spice | core and its periphery: kit control buffers on vddd, ten level shifters, and the inverter that drives the reset NMOS's gate from rstb |
| row_sequencer | rtl/row_sequencer.sv | 400-clock row, ten switch controls from flip-flops |

The drawn core is described in doc/layout.rst and shown in doc/core_layout.png (94 by 164 um), the pixel in doc/pixel.rst and doc/pixel_layout.png. The block notes, the design review table, the attempts on rows that stay unmet and a short note on each design failure met so far are kept under doc/.

## 2. Results

The datasheet, doc/datasheet.rst, gives every row at every corner with its limit, margin and source, the model's figures by corner, the main curves and the open items. Every figure below comes from the last CI run on a clean clone (`bash .ci/run` with an empty HOME, three `signoff run`s, 57 minutes 20 seconds), except where a row names another run. The core (pixel, colbias, pga, hold) is simulated from its extraction (Magic, capacitance only), and the level shifters and kit buffers from their schematics. Each row is held at every corner (typical, slow_cold, slow_hot, fast_cold, fast_hot) unless the corner is named, and the worst corner is given. The noise figure is an estimate from .noise with the double-sampling transfer, because ngspice has no periodic noise analysis.

| Row | Limit | Figure (worst corner) | Source | Met |
|---|---|---|---|---|
| Gain ratio, 200 e-, worst of four row histories, each against the same rows without the packet | at least 10 | not read after a lit row and about 200 dark rows at any corner, where 26 to 67 e- of the packet reach fd; 19.6 (slow_hot) to 27.9 after lit rows, with 129 to 142 e- on fd, and 20.1 (slow_hot) to 30.2 after an overload, with 100 to 114 e- on fd | extracted core | no, out of reach |
| Gain ratio after the power-up reset and two dark rows | at least 10 | 23.3 to 25.1 at typical and the cold corners; not read at slow_hot and fast_hot, where 80 and 84 e- reach fd | extracted core | no |
| Gain ratio on the core alone (core.toml) | at least 10 | as the channel's, not read after darkness | extracted core | no, out of reach |
| Unity swing at fd, slow_cold | at least 0.7 V | 0.725 V | extracted core | yes |
| Unity linearity, slow_cold | at most 1 %FS | 0.078 %FS | extracted core | yes |
| Settling of the held samples, slow_hot | at most 0.5 % | 0.23 % | extracted core | yes |
| High-range dark output, mismatch sigma at fd | at most 0.5 mV | 0.0020 mV (30 samples) | extracted core | yes |
| High-range gain, mismatch sigma/mean | at most 0.08 | 0.0062 (30 samples) | extracted core | yes |
| High-range noise (estimate) | at most 3 e- rms | 2.52 e- (slow_hot), 1.58 at best, 2.59 e- at the crossed ss_bcs; the estimate excludes the transfer's own noise (the soft reset of the gate's source island at each transfer), which .noise cannot show | extracted core | yes |
| High-range noise, stretch | at most 1.5 e- rms | 1.58 e- (fast_cold) at best | extracted core | no (stretch) |
| Power per column, typical | at most 260 uW | 187.6 uW | extracted core | yes |
| Channel read errors, typical | 0 | 0 | extracted core, sequencer acting | yes |
| Channel read errors, every corner and logic supply | 0 | 0 (10 runs) | extracted core, sequencer acting | yes |
| Pixel OTA phase margin, unity gain | at least 60 deg | 91.2 deg (fast_cold) | extracted pixel | yes |
| PGA phase margin, worse phase | at least 60 deg | 78.4 deg (fast_hot) | schematic PGA | yes |
| Model against transistors, high range, 200 e- | at most 3 % | 1.49 % (slow_cold), with 134 to 145 e- on fd | model, block runs and extracted core | yes |
| Dynamic range, stretch | at least 72 dB | 73.0 dB (slow_hot), 77.1 at best | model and extracted core | yes (stretch) |
| Pixel open-loop gain A, from a test charge | 20 to 40 | 21.5 (slow_hot) to 26.1 | extracted core | yes |
| A over the open-loop C_FD | at most 14 /fF | 11.2 /fF (fast_cold) | extracted core | yes |
| PGA closed-loop gain, PGA alone | 1.96 to 2.04 | 1.9923 to 1.9926 | schematic PGA, extracted core | yes |
| Sequencer bench errors around the model | 0 | 0 | RTL, Icarus | yes |
| Unknown sequencer outputs after reset | 0 | 0 | RTL, Icarus | yes |
| Routed sequencer, worst setup slack | at least 0 ns | 77.7 ns (slow Liberty) | stock OpenROAD flow | yes |
| Routed sequencer, worst hold slack | at least 0 ns | 0.106 ns (fast Liberty) | stock OpenROAD flow | yes |
| Derate in the flow's timing | at least 5 % | 5 % | stock OpenROAD flow | yes |
| Routing and DRC violations | 0 | 0 | stock OpenROAD flow | yes |
| Column at the end of the high reset | 1.6 V to vdda - 0.4 V | 2.44 to 2.49 V, 0.15 V of room (slow_cold) | extracted core | yes |
| Room from 200 e- to the PGA clip | at least 0 V | 0.59 V (slow_cold, after lit rows) | extracted core | yes |
| Range outputs of 200 e-, high and unity | positive | 69 mV and 2.9 mV (slow_hot and fast_hot, after darkness) | extracted core | yes |
| fd-to-column coupling, (A - 1) Cc / C_FD, cold corners | at most 5 % | 0 (no coupling extracted) | extracted core | yes |
| Open-loop column tau, slow_hot | at most 1.2 us | 1.01 us | extracted core | yes |
| Hold droop over 30 us, fast_hot | at most 1 mV | 0.43 mV | extracted hold bank | yes |
| Current of an idle pixel into a 1.5 V column | at most 0.01 uA | 1.3e-4 uA (fast_hot) | extracted pixel | yes |
| Level shifter output errors, 1.08 and 1.32 V logic | 0 | 0 (10 runs) | schematic | yes |
| Dark row after four unity full scales | 0 misses | 0 (31 mV high at fast_hot) | extracted core | yes |
| Sixth dark row after a lit row, charge on fd | -8 to 8 e- | 7.8 e- (slow_hot) | extracted core | yes |
| Sixth dark row after a lit row, dark checks | 0 misses | 0 (26.5 mV high at fast_hot) | extracted core | yes |
| Empty bench photodiode's drain in a dark row | at most 0.5 e- | 0.15 e- (slow_hot) | bench photodiode, schematic gate | yes |
| Bench photodiode's full well | at least 8,000 e- | 8,158 e- (fast_hot), 10,839 at most | bench photodiode, schematic gate | yes |
| Transfer gate's channel below fd at the unity full scale | at least 0 V | 0.048 V (fast_hot) | schematic gate | yes |
| Transfer gate's channel above the pinning level | at least 0 V | 0.165 V (slow_cold) | schematic gate | yes |
| First dark row after a lit row (lag) | -8 to 8 e- | 24.6 e- (slow_hot), 11.2 at best | extracted core | no, out of reach |
| 200 e- after one and three dark rows, against a test charge | within 2 % | 38.7 % short (slow_hot), 27.6 at best | extracted core | no, out of reach |
| Transfer of 0 to 8,000 e- after the power-up reset, dark and bright rows, on fd | within 2 % | 36.1 % (fast_hot), 33.9 at best | extracted pixel | no, out of reach |
| Column load of an idle pixel | at most 3 fF | 3.40 fF (slow_hot) | extracted pixel | no, out of reach |
| fd leakage in a dark row, fast_hot | at most 10 fA | 24.4 fA | extracted pixel | no |

DRC and LVS of core and of each of its four blocks are clean (signoff run of signoff/core.toml). The crossed corners (ss against bcs passives, ff against wcs, sf, fs, ff at 3.0 V and 105 C, ss at 3.6 V and -40 C) are kept as rows of signoff/crossed.toml, and every row there holds except the idle pixel's load, 3.42 fF at worst, and the gain ratio rows, which read 19.5 to 26.2 after lit rows and 18.1 to 27.8 after an overload and, as at the five corners, are not read after darkness nor after the power-up reset at 105 C; the noise reads 1.53 to 2.59 e- there (doc/notes/crossed_corners.rst). The channel bench reads a high-range dark output of 7.3 to 14.5 mV and a unity dark output within 0.6 mV over its eleven runs, its dark row being the first after the power-up reset, and a 1,250 e- packet clips the high range at 1.27 to 1.86 V. The sequencer's flow also reports 13 items of the kit's whole-chip density and coverage rules on its 141 by 147 um block, which its script prints as density_items and leaves out of the violation count.

The channel bench runs the whole channel with the co-simulated sequencer, its kit buffers and level shifters. The noise bench drives the same kit buffers and level shifters from the sequencer's phase table at the logic level, so fd leaves each reset where the channel's switch edges leave it, and holds vrst at its reference in .noise. The ratio, linearity, settling, mismatch, model and overload benches drive the core's switches from the testbench through 1 kohm with 2 ns edges in the sequencer's row timing, at reltol 1e-4, which takes seconds where the co-simulated row takes minutes.

The bench photodiode is a charge-state model of a pinned diode, defined in benches/photodiode.inc and no part of the IP. It starts empty at its pinning level of 1.2 V, holds 8,158 to 10,839 e- below it (photodiode bench at the five corners, clean-clone CI run), and keeps 1 aF above it, so an empty diode gives the transfer gate nothing to drain. The transfer gate's own source island on pd (its junction, overlap and wiring, 0.247 to 0.258 fF at the cold corners, extracted_pixel bench of the same CI run on the extracted core) belongs to the pixel and is drawn as small as the kit allows. Every transfer drains that island a little further along the gate's subthreshold curve, so the first dark row after a lit row carries the island's lag, and a small packet after dark rows first refills what they drained. The dark_after_lit bench judges the dark level in the sixth dark row after a lit row and prints the lag and the share of a 200 e- packet after one and three dark rows against a known charge on fd (doc/notes/dark_after_lit_lag.rst). The channel bench reads its own dark row first, right after the power-up reset.

The sequencer's reset holds tx on with fd in reset, so the transfer gate drains its source island before the first row, and rst_n must be low while the supplies come up and for one row after. Without it the gate's first edge lifts the empty island of a fresh photodiode above the gate's channel and no small packet moves (doc/notes/small_packet_power_up.rst). Small packets are read only in part after darkness, because a packet first refills what the dark rows before it drained from the island. The ratio bench reads a 200 e- packet after four row histories, each against the same rows without the packet: 129 to 142 e- reach fd after a lit row and two dark rows, 100 to 114 e- after a row of four unity full scales and a dark row, 80 to 119 e- after the power-up reset and two dark rows, and 26 to 67 e- after a lit row and about 200 dark rows, too little for a gain ratio to be read. Packets of 2,000 e- and more after small packets move within 0.6 %. Rows not met are listed in signoff/pending, which CI prints, each with the term that sets its figure.

Five faults are planted, each as a patch on a copy of the project: the PGA without its Miller capacitor (caught by the PGA phase margin), C1 of the PGA drawn as one unit in schematic and layout (caught by the PGA's measured gain, which the model takes), the pixel's input pair drawn 0.6 um wide in schematic and layout (caught by the model's open-loop gain A), the column line run over fd in the layout (caught by the pixel coupling row), and the transfer gate opened one clock before the high reference is held (caught by the sequencer's bench).

## 3. Tools

The project needs these tools on PATH: ngspice 45 with XSPICE and d_cosim, Verilator (for `ngspice vlnggen`), Icarus Verilog (iverilog and vvp, for the channel model and the sequencer's testbenches), KLayout with the kit's PCells, OpenROAD and Yosys with OpenROAD-flow-scripts under $FLOW_HOME (for the sequencer's flow), make, g++, Python 3 with pytest, the IHP SG13G2 PDK under $PDK_ROOT, and **signoff**, the sign-off command. `make curves` also installs matplotlib from PyPI. signoff runs every bench at every corner and sample and judges each figure against the specification's limits in signoff/channel.limits.toml and signoff/core.limits.toml, and it judges DRC, LVS and extraction of the drawn core and the planted faults. Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4. Commands

Draw the core, build the co-simulated sequencer, run the whole channel at the typical corner and print what it read (a dark row and a bright row, with the sequencer acting):

    make channel

Run the tests of the project's measurement code:

    make test

Draw the core and its blocks into build/layout, and the plots in doc/:

    make layout
    make layout-plots

Run the sequencer's testbench around the channel model and its reset test, and take the sequencer through the stock OpenROAD flow into build/flow:

    make logic
    make flow

Make the datasheet's model curves (doc/transfer.png, doc/snr.png, doc/noise_spectrum.png and the record doc/curves.txt) from the model bench at the typical corner, and its tables (doc/electrical.rst, doc/model_table.rst) from a finished `signoff run` of the channel:

    make curves
    python3 benches/datasheet_table.py signoff/channel.toml build/signoff/channel/spec "RUN NAME"

The whole sign-off, as CI runs it, is `make signoff` (or `bash .ci/run`, which also installs what it needs and runs the tests). The last clean-clone run of CI, with an empty HOME, took 57 minutes 20 seconds on 8 cores: `make channel` about 8 minutes, the channel's sign-off 29 minutes of rows and 6 minutes of planted faults, the core 4 minutes, the crossed corners 11 minutes, and the tests the rest. That is above the 30 minutes that CI aims at, because the ratio bench reads four row histories, each against the same rows without the packet, in the channel, core and crossed configurations, every row bench starts after the 40 us power-up reset, and the noise bench drives its rows through the channel's kit buffers and level shifters, about 6 minutes a corner at eleven corners. That run made every figure of the results table.
