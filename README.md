# enkbuffer

enkbuffer is a unity-gain reference buffer macro for SKY130 1.8 V devices. It copies a 1.1 to 1.3 V bandgap
voltage onto a 2 to 20 pF reference line and settles to 0.1% of a 100 mV step within 250 ns, from 1.6 to 1.95 V
and from -40 to 125 C, on less than 500 uA at the typical corner.

The amplifier has two stages. A folded-cascode first stage with an n-LVT input pair drives an NMOS common-source
second stage, compensated by a Miller capacitor in series with a triode NMOS nulling device (MZ). The gate of MZ
comes from a replica of the second stage (M11, M12, M13), so its resistance tracks 1/gm of the second stage and the
compensation zero stays near twice the unity-gain frequency over process, supply and temperature (Analog
Microelectronics: Basic OpAmp Design and Compensation, section "Compensation Independent of Process and
Temperature"). A constant-gm
bias with a start-up circuit feeds both stages. Two transmission gates outside the feedback loop put either the
output or a copy of the bias current on the chip's analog test bus (ATB). A six-bit sign-magnitude current DAC
(refbuf_trim) sinks from one folding node of the first stage and trims the offset in steps of about 0.36 mV. Its
reference current is VIN / R_T, forced across a res_high_po resistor by a local amplifier, so the step follows
VIN x R1 / R_T and stays nearly flat over temperature like the offset it cancels.

```
               VBP VBPF VBPC VBN VBNC
 +-------------+=====================+----------------------------------------------+
 | refbuf_bias |                     | refbuf_core                                  |
 | constant-gm |                     |  stage 1: M1/M2 n-LVT pair, M5 tail,         |
 | + start-up  |                     |           M3/M4 folding sources, M3C/M4C,    |
 | EN switches |                     |           M6/M7 wide-swing mirror      -> X1 |
 +-------------+                     |           refbuf_trim: DAC into FA or FB     |
        | VBP                        |  stage 2: M8 (gate X1), M9 load       -> OUT |
        |                  VIN ----->| INP      MZ X1 to Z, CC Z to OUT             |
        |                      +---->| INN      replica M11, M12, M13 sets VZ       |
        |                      |     |  EN: OUT and X1 switches, soft start         |
        |                      |     +---------------------------^------------+-----+
        |                      |          OUT                    |            |
        |                      +---------------------------------|------------+---------> VOUT
        |                                                        |            |
        |       +------------------------------+                 |            |
        +------>| refbuf_atb  TG_OUT, TG_IB,   |<----------------|------------+
                | bias-current tap, EN gate    |-----> ATB       |
                +------------------------------+                 |
                     ^ ATB_VOUT     ^ ATB_IBIAS                  | TRIM5..TRIM0
                     |              |                            |
                +----------------------------------------------------+
  rst_n sclk -->| refbuf_tmr (SystemVerilog)                         |-----> sdo
  sdi sle ----->| test-mode register                                 |
                +----------------------------------------------------+

  EN ----> refbuf_bias, refbuf_core and refbuf_atb, each with its own inverter
```

## Results

<!-- results: written by scripts/results.py from the last signoff run; do not edit -->

From `signoff run signoff/refbuf.toml` (verdict PASS) and `signoff run signoff/refbuf_core.toml`
(verdict PASS). Every row of the whole buffer simulates the core as extracted from its
layout (capacitance only), with the bias and test-bus cells from their schematics (junction areas and
estimated wire loads). The status reads "with the extracted core" for these rows; signoff itself calls them
"on the schematic" because two of the three cells are not drawn. The rows of the model, the register,
its flow and the mixed-signal bench name what they simulate.

| Row | Limit | Worst | Unit | At | Status |
|---|---|---|---|---|---|
| function_tt | at most 2 | 0.01054 | mV | tt | met with the extracted core |
| function | at most 2 | 0.03146 | mV | ff_hot | met with the extracted core |
| startup | at most 10 | 3.255 | us | ss_cold tramp=1u | met with the extracted core |
| supply_current | at most 500 | 329.44 | uA | tt | met with the extracted core |
| gain_dc | at least 60 | 94.629 | dB | ss_hot vin=1.3 | met with the extracted core |
| ugf_10p | at least 8 | 10.072 | MHz | ss_cold cload=10p | met with the extracted core |
| pm_2p | at least 55 | 97.887 | deg | ff_cold cload=2p | met with the extracted core |
| pm_20p | at least 55 | 64.099 | deg | ff_cold cload=20p | met with the extracted core |
| settle_up | at most 250 | 137.4 | ns | ss_hot cload=2p | met with the extracted core |
| settle_down | at most 250 | 144.63 | ns | ss_hot cload=20p | met with the extracted core |
| mc_pm_20p | at least 45 | 69.999 | deg | ss_cold cload=20p sample 30 | met with the extracted core |
| mc_offset | at most 10 | 3.3734 | mV | ss_cold sample 6 | met with the extracted core |
| model_settling | at most 15 | 3.8231 | % | tt | met with the model against the extracted core |
| logic_bench | at most 0 | 0 |  | no corner | met with the RTL in Icarus |
| logic_reset | at most 0 | 0 |  | no corner | met with the RTL in Icarus |
| flow_violations | at most 0 | 0 |  | flow's slow and fast | met with the routed register |
| flow_slack_slow | at least 0 | 1.472 | ns | flow's slow corner | met with the routed register |
| flow_slack_fast | at least 0 | 0.149 | ns | flow's fast corner | met with the routed register |
| psrr_100k | at least 35 | 71.84 | dB | ss_hot | met with the extracted core (stretch) |
| pm_20p_high | at most 180 | 75.932 | deg | ss_hot cload=20p | met with the extracted core (stretch) |
| atb_vout | at most 1 | 0.31606 | mV | ss_hot | met with the extracted core |
| atb_ibias_min | at least 3 | 3.4388 | uA | ss_cold | met with the extracted core |
| atb_ibias_max | at most 8 | 6.9166 | uA | ff_hot | met with the extracted core |
| atb_isolation | at most 100 | 56.361 | nA | ff_hot | met with the extracted core |
| pm_atb_20p | at least 55 | 68.479 | deg | ff_cold atb_vout=1 cload=20p | met with the extracted core |
| supply_current_corners | at most 500 | 472.74 | uA | ff_hot | met with the extracted core |
| mixed_vout | at most 1 | 0.31425 | mV | ss_hot | met with the extracted core, register in Icarus |
| mixed_ibias_min | at least 3 | 3.3889 | uA | ss_cold | met with the extracted core, register in Icarus |
| mixed_ibias_max | at most 8 | 6.8666 | uA | ff_hot | met with the extracted core, register in Icarus |
| pm_20p_vin | at least 55 | 63.644 | deg | ff_cold cload=20p vin=1.3 | met with the extracted core |
| trim_span | at least 10 | 10.849 | mV | ff_cold temp=27 vdd=1.8 | met with the extracted core |
| trim_lsb | at most 0.4 | 0.36943 | mV | ss_cold temp=27 vdd=1.8 | met with the extracted core |
| trim_dnl | at most 0.5 | 0.034693 | LSB | ss_cold temp=27 vdd=1.8 | met with the extracted core |
| trim_residual | at most 0.25 | 0.19081 | mV | tt sample 22 | met with the extracted core |
| trimmed_offset | at most 1.5 | 0.35474 | mV | ss_cold sample 6 | met with the extracted core |
| startup_trim | at most 10 | 4.4639 | us | ss_cold tramp=1u trim=-31 | met with the extracted core |
| pm_20p_trim | at least 55 | 63.876 | deg | ff_cold cload=20p trim=31 | met with the extracted core |
| settle_up_trim | at most 250 | 140.54 | ns | ss_hot cload=20p trim=-31 | met with the extracted core |
| settle_down_trim | at most 250 | 165.82 | ns | ss_cold cload=20p trim=31 | met with the extracted core |
| trim_ref_overshoot | at most 10 | 5.335 | % | ff_cold | met with the extracted core |
| trim_ref_settle | at most 3 | 0.19869 | % | ss_hot | met with the extracted core |
| mixed_trim | at least 3, at most 9 | 5.4569 | mV | ff_hot | met with the extracted core, register in Icarus |
| model_trim | at most 0.3 | 0.025736 | mV | tt | met with the model against the extracted core |
| pd_current | at most 0.1 | 0.002522 | uA | tt cload=20p trim=31 | met with the extracted core |
| pd_current | at most 1 | 0.70428 | uA | ff_hot cload=2p trim=31 | met with the extracted core |
| pd_vout | at most 10 | 0.001019 | mV | tt cload=20p trim=0 | met with the extracted core |
| pd_entry | at least -300 | -141.57 | mV | ss_cold cload=2p trim=31 | met with the extracted core |
| wake_up | at most 5 | 3.2271 | us | ss_cold cload=2p trim=31 | met with the extracted core |
| wake_overshoot | at most 12 | 1.9168 | mV | ff_hot cload=2p trim=0 | met with the extracted core |
| mixed_pd_bus | at most 0.1 | 0.00024195 | uA | ff_hot | met with the extracted core, register in Icarus |
| model_wake | at most 20 | 2.5927 | % | tt | met with the model against the extracted core |
| pm_core | at least 55 | 64.099 | deg | ff_cold cload=20p | met on the extracted core (refbuf_core.toml) |

The drawn core covers 15416 um2 (refbuf_core.area_um2, DRC and LVS clean). The stretch goal
pm_spread_20p_deg (pm_20p_high - pm_20p) is 11.8 deg, against at most 10 deg.

<!-- end of results -->

`signoff/pending` lists what is not built yet: the drawn test-bus and top cells, the locked row settle_macro
that comes with the top cell, and the top cell's layout fault. It also
lists the stretch goal pm_spread_20p_deg, which three recorded attempts did not bring within 10 deg without
taking margin from another row (design notes). The rows model_settling, logic_bench,
logic_reset and the flow rows come from command benches: the model bench compares the real-number model with the
extracted core at tt, the logic bench runs the register's RTL in Icarus, and the flow bench reads the reports of
the routed register. The mixed rows run the register's RTL in Icarus through d_cosim beside the transistors at
every corner.

No release is cut while `signoff/pending` holds rows. The last `signoff run --release` was run on a clone of commit
e963bae, before the offset trim, and ended `SIGNOFF PASS` on both configurations of that time. The stretch goal
pm_spread_20p_deg stands printed and unmet, because a stretch row gates nothing, with its best figure of 11.8 deg
on the extracted core.

The datasheet for integrators is `doc/datasheet.rst`, with its curves in `doc/`.

## Layout

The amplifier core (both stages, the replica and nulling devices and the Miller capacitor) is drawn by
`scripts/layout_core.py` with klayout.db, and `make layout` writes `build/gds/refbuf_core.gds`. The GDS is not kept
in the repository; every `make check` draws it again. The input pair is a common centroid of two-finger units with
TAIL dummies at both ends, the folding sources are interdigitated ABBA ABBA, M13 is the eleventh finger of the M8
row, and M12 and MZ share one deep n-well pocket whose p-well is tied to VA. The trim DAC sits in a band below the
VSS rail. R_T is drawn as ten equal segments with a dummy strip at each end in its own p-tap ring, the 32 diode
units and 31 sink units are four rows of 16 with a dummy at each row end and the diode units on a checkerboard,
so that every binary group shares their centroid, and the steering pair is mirrored about its sum node midway
between the FA and FB tracks. The reference loop's compensation, an 18 x 18 um MIM from G in series with a
res_high_po to VDD, sits beside R_T, and RT runs straight from the pass device's drain to R_T to keep its wiring
small. TRIM5..TRIM0 are labelled on metal 3 at the bottom edge, away from X1, INP and INN.
The power-down and soft-start devices (the EN inverter, the timer with its 8 x 8 um NMOS capacitor, the tail's two
switches, and the X1 pull-up) sit in a logic block between the pair's ring and the FB track, the OUT pull-down in
its own ring under M8's OUT riser, and G's pull-up below the trim reference's pass devices. EN is labelled on
metal 2 at the left edge beside the bias ports.
The core passes the kit's KLayout DRC deck and Magic's full rules and matches its schematic in LVS, and every row
above simulates its extracted netlist.

![Layout of refbuf_core](doc/layout_core.png)

The test-bus cell is drawn by `layout/atb.py` into `build/gds/refbuf_atb.gds`, 26.1 x 13.4 um, its PMOS in a band on
the VDD rail at the bottom and its NMOS under the VSS rail at the top. The tap XM8 sits between two dummies tied to
VDD, a vertical 5 um finger with its gate bar on top like the VBP units of the bias, beside its switch XM7 on the
left under the VBP and EN ports. The NAND and both inverters are in the middle, and the bias-current gate and TG_OUT
on the right, where OUT leaves on metal 3 at the bottom edge and ATB rises to the top edge beside ATB_VOUT and
ATB_IBIAS. `signoff run signoff/refbuf_atb.toml` checks the cell with both DRC decks and LVS, and runs the row
atb_vout on the extracted test bus and core at the five corners.

The picture is made by `make layout-png` (`scripts/layout_png.py`) from the built GDS.

The bias cell is drawn by `layout/bias.py` into `build/gds/refbuf_bias.gds`, 52 x 37 um. MN1 sits in the middle
of MN2's sixteen fingers with MN4 and MN5 on either side, each diffusion with a dummy at both ends, and the VBP
units MP1, MP2 (two units), MP3 and MP6 share one row of the core's 5 um unit finger above it, MP1's drain right
over MN1's. R1 is three equal segments with a dummy strip at each end in its own p-tap ring below MN2. The
start-up devices have rings of their own, and the EN inverter and the power-down switches sit at the bottom right
corner. VBP, VBPF, VBPC, VBNC and VBN are labelled on metal 2 at the right edge in that order from the top, as the
core's bias ports face them, VDD and VSS on metal 3 along the top and bottom edges, and EN on metal 2 at the
bottom edge. `signoff/refbuf_bias.toml` checks it with DRC, LVS and the start-up row startup_bias on the
extracted bias and core, and every row of `signoff/refbuf.toml` simulates the extracted bias as well.

The crossings of the ranges (fast at 1.6 V, slow at 1.95 V, and passives against transistors) were run once with
`make crossings`, outside CI, on the core with its trim DAC and power-down devices drawn. The start-up, pd, loop,
step, trim and test-bus benches run there, the step at code 0 and at both full trim codes. Every row that they
carry is met at every crossing (the slowest wake 2.59 us at ss_lowrc_cold, the largest wake overshoot 2.23 mV at
ff_highrc_hot), and the figures are in `doc/crossings.rst`. Rows that the sign-off holds at tt only, such as
pd_current_tt, are listed there as not judged.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 1.95 V |
| VSS | supply | ground |
| VIN | input | bandgap voltage, 1.1 to 1.3 V |
| VOUT | output | buffered reference, 2 to 20 pF of load |
| EN | input | enable, active high (1.8 V logic); low turns every branch off and holds VOUT at VSS |
| ATB | inout | chip's analog test bus |
| ATB_VOUT | input | high connects VOUT to ATB (1.8 V logic from the test-mode register) |
| ATB_IBIAS | input | high sources one bias unit current (about 5 uA at typical) into ATB |
| TRIM5 | input | trim sign: high raises VOUT, low lowers it (1.8 V logic from the test-mode register) |
| TRIM4..TRIM0 | input | trim magnitude, 0 to 31 steps of about 0.36 mV, TRIM4 the most significant |

Drive EN low to power the buffer down: every branch turns off, VOUT is pulled to VSS, and the trim code and the
register keep their state. After EN rises, the bias starts as after a supply ramp, and the core runs on a third
of its tail with the trim held off until a soft-start timer releases both, so that VOUT does not overshoot into
20 pF. The power-down current, wake-up time and overshoot are in the results below and in the datasheet.

Hold ATB at 0.5 V while you read the bias current. At most one of ATB_VOUT and ATB_IBIAS may be high. Note that
switching VOUT onto a discharged bus pulls VOUT down for a moment, because the output stage sources a fixed
current, so let the bus settle before you read it.

ATB_VOUT and ATB_IBIAS come from the test-mode register `refbuf_tmr` (`rtl/refbuf_tmr.sv`), which the production
tester loads serially (rst_n, sclk up to 10 MHz, sdi, sle, and sdo for read-back). After you release rst_n, give
two sclk edges with sle low before the first data bit. The page `doc/test_mode_register.rst` gives the register
map and the serial sequence. The real-number model `refbuf_model` (`model/refbuf_model.sv`, described in
`doc/model.rst`) stands in for the buffer in chip simulations.

## Using the project

You need `signoff`, the project's sign-off tool, as installed on this machine. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. You also
need ngspice 45 with its d_cosim code model for Icarus (ivlng), Magic, Netgen and KLayout (which signoff calls for
DRC, LVS and extraction), Icarus Verilog, the stock OpenROAD flow in `$FLOW_HOME` with OpenROAD and Yosys, the
sky130A PDK under `$PDK_ROOT`, Python 3.11 or newer with the klayout module (`$PYTHON_EXE` if set, else `python3`)
and GNU make. `make plots` also needs matplotlib, which is not installed on this machine: the target installs it
with pip for `python3` when it is missing and says so.

| Command | What it does |
|---|---|
| `make sim` | runs every bench once at the typical corner and prints its figures |
| `make check` | draws the core, compiles the register for d_cosim, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs the unit tests of the measurement code; this is the test command of CI |
| `make layout` | draws the bias, core and test bus into `build/gds/`, assembles the top cell `build/gds/refbuf.gds` and writes its LEF `build/lef/refbuf.lef` with Magic |
| `make cosim` | compiles the register for the mixed-signal bench into `build/cosim/refbuf_tmr.vvp` |
| `make plots` | draws the datasheet's curves and writes its electrical table from the last `make check` |
| `make layout-png` | draws the core and writes its picture `doc/layout_core.png` |
| `make optable` | writes the operating-point table `doc/operating_point.rst` at all five corners |
| `make crossings` | runs the crossing corners of `sweeps/crossings.toml` and writes `doc/crossings.rst` |
| `make trimlin` | steps every trim code on 30 mismatch samples at tt (`sweeps/trimlin.toml`) and writes `doc/trimlin.rst` |
| `make results` | copies the results table of the last `make check` into this file |

On a clean clone of commit 6e847b7 with an empty HOME, `.ci/run` (which calls `make check`) took 15 min 18 s of
wall time on an 8-core machine, with both configurations, their six planted faults, the flow and the unit tests.
The trim search takes most of the time: 150 mismatch samples of eight to ten settled transients each. Its
values.csv was identical to that of the run the tables above were made from.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | the test-mode register in SystemVerilog |
| model/ | the real-number model of the buffer and its Icarus step testbench |
| tb/ | the register's self-checking testbench and reset test in Icarus |
| flow/ | the script, configuration and constraints that take the register through the stock OpenROAD flow, and the reader of its reports |
| benches/ | ngspice testbenches, one per figure group, `measure.py`, which reads their waveforms, and the command benches `model.py` (the model against the transistors) and `trimsearch.py` (the production trim search), each with the plain decks it fills |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| scripts/ | the layout script of the core and its picture, the generators of the operating-point, crossings and results tables, and of the datasheet's curves and electrical table |
| sweeps/ | the crossing corners, a configuration outside sign-off |
| tests/ | unit tests of the measurement code, their input cases and the planted faults |
| doc/ | datasheet with its curves, model, test-mode register, operating point, crossings, design review, design notes and the layout picture |
