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

From `signoff run signoff/refbuf.toml` (verdict OPEN), `signoff run signoff/refbuf_core.toml` (verdict PASS),
`signoff run signoff/refbuf_bias.toml` (verdict PASS), `signoff run signoff/refbuf_atb.toml` (verdict PASS) and
`signoff run signoff/refbuf_top.toml` (verdict PASS). Every row of the whole buffer simulates the bias, core and
test-bus cells as extracted from their layouts (capacitance only). The last four rows belong to the drawn cells'
own configurations: each simulates its cell, and settle_macro the whole macro as one extracted top cell with its
feedback strap. The rows of the model, the register, its flow and the mixed-signal bench name what they simulate.

| Row | Limit | Worst | Unit | At | Status |
|---|---|---|---|---|---|
| function_tt | at most 2 | 0.0047336 | mV | tt | met with the extracted cells |
| function | at most 2 | 0.028775 | mV | ff_hot | met with the extracted cells |
| startup | at most 10 | 1.2604 | us | ss_cold tramp=1u | met with the extracted cells |
| supply_current | at most 500 | 333.83 | uA | tt | met with the extracted cells |
| gain_dc | at least 60 | 94.648 | dB | ss_hot vin=1.3 | met with the extracted cells |
| ugf_10p | at least 8 | 9.7877 | MHz | ss_cold cload=10p | met with the extracted cells |
| pm_2p | at least 55 | 97.727 | deg | ff_cold cload=2p | met with the extracted cells |
| pm_20p | at least 55 | 63.878 | deg | ff_cold cload=20p | met with the extracted cells |
| settle_up | at most 250 | 141.96 | ns | ss_hot cload=2p | met with the extracted cells |
| settle_down | at most 250 | 140.95 | ns | ss_hot cload=2p | met with the extracted cells |
| mc_pm_20p | at least 45 | 69.438 | deg | ss_cold cload=20p sample 6 | met with the extracted cells |
| mc_offset | at most 10 | 3.4217 | mV | ss_cold sample 13 | met with the extracted cells |
| model_settling | at most 15 | 2.7574 | % | tt | met with the model against the extracted cells |
| logic_bench | at most 0 | 0 |  | no corner | met with the RTL in Icarus |
| logic_reset | at most 0 | 0 |  | no corner | met with the RTL in Icarus |
| flow_violations | at most 0 | 0 |  | flow's slow and fast | met with the routed register |
| flow_slack_slow | at least 0 | 1.472 | ns | flow's slow corner | met with the routed register |
| flow_slack_fast | at least 0 | 0.149 | ns | flow's fast corner | met with the routed register |
| psrr_100k | at least 35 | 70.54 | dB | ss_hot | met with the extracted cells (stretch) |
| pm_20p_high | at most 180 | 75.626 | deg | ss_hot cload=20p | met with the extracted cells (stretch) |
| atb_vout | at most 1 | 0.31637 | mV | ss_hot | met with the extracted cells |
| atb_ibias_min | at least 3 | 3.3245 | uA | ss_cold | met with the extracted cells |
| atb_ibias_max | at most 8 | 7.0937 | uA | ff_hot | met with the extracted cells |
| atb_isolation | at most 100 | 56.62 | nA | ff_hot | met with the extracted cells |
| pm_atb_20p | at least 55 | 68.285 | deg | ff_cold atb_vout=1 cload=20p | met with the extracted cells |
| supply_current_corners | at most 500 | 493.03 | uA | ff_hot | met with the extracted cells |
| mixed_vout | at most 1 | 0.31456 | mV | ss_hot | met with the extracted cells, register in Icarus |
| mixed_ibias_min | at least 3 | 3.2745 | uA | ss_cold | met with the extracted cells, register in Icarus |
| mixed_ibias_max | at most 8 | 7.0437 | uA | ff_hot | met with the extracted cells, register in Icarus |
| pm_20p_vin | at least 55 | 63.422 | deg | ff_cold cload=20p vin=1.3 | met with the extracted cells |
| trim_span | at least 10 | 10.884 | mV | ff_cold temp=27 vdd=1.8 | met with the extracted cells |
| trim_lsb | at most 0.4 | 0.37001 | mV | ss_cold temp=27 vdd=1.8 | met with the extracted cells |
| trim_dnl | at most 0.5 | 0.035884 | LSB | ss_cold temp=27 vdd=1.8 | met with the extracted cells |
| trim_residual | at most 0.25 | 0.18993 | mV | ff_cold sample 12 | met with the extracted cells |
| trimmed_offset | at most 1.5 | 0.55038 | mV | ss_cold sample 26 | met with the extracted cells |
| startup_trim | at most 10 | 2.5133 | us | ss_cold tramp=1u trim=-31 | met with the extracted cells |
| pm_20p_trim | at least 55 | 63.656 | deg | ff_cold cload=20p trim=31 | met with the extracted cells |
| settle_up_trim | at most 250 | 149.2 | ns | ss_hot cload=2p trim=31 | met with the extracted cells |
| settle_down_trim | at most 250 | 150.58 | ns | ss_hot cload=2p trim=31 | met with the extracted cells |
| vbp_tail | at most 30 | 15.372 | uV | ss_hot cload=2p | met with the extracted cells |
| trim_ref_overshoot | at most 10 | 5.3937 | % | ff_cold | met with the extracted cells |
| trim_ref_settle | at most 3 | 0.21496 | % | ss_hot | met with the extracted cells |
| mixed_trim | at least 3, at most 9 | 5.3478 | mV | ff_hot | met with the extracted cells, register in Icarus |
| model_trim | at most 0.3 | 0.025776 | mV | tt | met with the model against the extracted cells |
| pd_current_tt | at most 0.1 | 0.013077 | uA | tt cload=20p trim=31 | met with the extracted cells |
| pd_current | at most 1 | 0.74989 | uA | ff_hot cload=20p trim=31 | met with the extracted cells |
| pd_vout | at most 10 | 0.0022172 | mV | ff_cold cload=2p trim=31 | met with the extracted cells |
| pd_entry | at least -300 | -135.01 | mV | ss_cold cload=2p trim=31 | met with the extracted cells |
| wake_up | at most 5 | 2.5751 | us | ss_cold cload=2p trim=31 | met with the extracted cells |
| wake_overshoot | at most 12 | 2.2565 | mV | ss_hot cload=2p trim=0 | met with the extracted cells |
| mixed_pd_bus | at most 0.1 | 0.00024209 | uA | ff_hot | met with the extracted cells, register in Icarus |
| pd_device_voltage | at most 1.95 | 1.8968 | V | tt en_edge=1u trim=0 | met with the extracted cells |
| pd_device_voltage_ff | at most 1.95 | 2.05 | V | ff_cold en_edge=1n trim=31 | missed with the extracted cells |
| model_wake | at most 20 | 0.7374 | % | tt | met with the model against the extracted cells |
| pm_core | at least 55 | 63.878 | deg | ff_cold cload=20p | met on the extracted refbuf_core (refbuf_core.toml) |
| startup_bias | at most 10 | 1.2604 | us | ss_cold tramp=1u | met on the extracted refbuf_bias (refbuf_bias.toml) |
| atb_vout | at most 1 | 0.31637 | mV | ss_hot | met on the extracted refbuf_atb (refbuf_atb.toml) |
| settle_macro | at most 250 | 140.91 | ns | ss_hot cload=2p | met on the extracted refbuf (refbuf_top.toml) |

Drawn areas (the CELL.area_um2 figures of the runs, DRC and LVS clean): refbuf_core 15437 um2, refbuf_bias 1918
um2, refbuf_atb 350 um2, refbuf 26854 um2. The stretch goal pm_spread_20p_deg (pm_20p_high - pm_20p) is 11.7 deg,
against at most 10 deg.

<!-- end of results -->

`signoff/pending` holds two rows. The stretch goal pm_spread_20p_deg is one: three recorded attempts did not
bring it within 10 deg without taking margin from another row (design notes). The other is the project's row
pd_device_voltage_ff, the largest voltage across any 1.8 V transistor through a power-down and a wake at ff_cold
and ff_hot, which reads 2.050 V against 1.95 V. The supply at those corners is itself the devices' 1.95 V, so any
overshoot of a switched node beyond a rail counts there, and three recorded attempts left tens of millivolts
(design notes, Device voltages through power-down). The same measurement at tt, ss_cold and ss_hot is the row
pd_device_voltage, which is met. `signoff run signoff/refbuf.toml` therefore ends `SIGNOFF OPEN`, and the four
configurations of the drawn cells end `SIGNOFF PASS`. Every row, cell and fault of the specification is built. The rows model_settling, logic_bench,
logic_reset and the flow rows come from command benches: the model bench compares the real-number model with the
extracted cells at tt, the logic bench runs the register's RTL in Icarus, and the flow bench reads the reports of
the routed register. The mixed rows run the register's RTL in Icarus through d_cosim beside the transistors at
every corner.

The last `signoff run --release` was run on a clone of commit e963bae, before the offset trim, and ended
`SIGNOFF PASS` on both configurations of that time. No release has been cut of the whole macro drawn. The stretch
goal pm_spread_20p_deg stands printed and unmet, because a stretch row gates nothing, with its best figure of
11.7 deg on the extracted cells, and its out_of_reach key is requested from the specification's owner, as is the
key of pd_device_voltage_ff, best figure 2.050 V.

The datasheet for integrators is `doc/datasheet.rst`, with its curves in `doc/`.

## Layout

The macro is the top cell `refbuf`, 190.5 x 141.0 um (26 854 um2), drawn by `layout/top.py` over three drawn cells: the bias at
the top left, the amplifier core to its right with the trim band along the bottom edge, and the test bus above the
core. The top cell places the three built GDS files as child cells and draws every strap between their ports by
hand (the five bias lines on metal 3 columns between the bias and the core, VBP on to the test bus's tap, EN to all
three cells, OUT up the right edge to the test bus, and the supplies), with no router. The feedback strap from OUT
to INN and the VIN strap to INP are short metal 4 stubs from the core's right edge, drawn alike. `make layout`
draws the four GDS files into `build/gds/` and has Magic write the LEF `build/lef/refbuf.lef` from the top cell
(`layout/lef.tcl`). Neither is kept in the repository; every `make check` draws them again. The pins are on metal
at the macro's edges: VDD, VSS and EN on the left, VIN and VOUT on the right, TRIM5..TRIM0 along the bottom and
ATB, ATB_VOUT and ATB_IBIAS along the top. The datasheet's pin table gives each pin's side and position, from the
LEF. `signoff/refbuf_top.toml` checks the top cell with both DRC decks, LVS against `src/refbuf.spice` and its
cells, the LEF, and the locked row settle_macro on the whole macro extracted as one cell.

![Layout of the refbuf macro](doc/layout_macro.png)

The layout scripts live in `layout/`. `layout/parts.py` holds the drawing parts they share (the kit's layers, via
stacks, a finger row, a tap ring, a deep n-well pocket, a MIM and a resistor column), and each cell script draws
its own rows and every wire of its cell by hand.

The amplifier core (both stages, the replica and nulling devices and the Miller capacitor) is drawn by
`layout/core.py`, and the trim DAC by `layout/trim.py` into the same flat cell, into `build/gds/refbuf_core.gds`.
The input pair is a common centroid of two-finger units with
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
its own ring under M8's OUT riser, and G's pull-up below the trim reference's pass devices. The pull-ups of FA and
FB sit below the VSS rail on either side of the steering pair, mirror images about its sum node, each drain on its
node's wire and each gate under the EN port wire. The MOS capacitor on VZ has an n-tap ring of its own right of
the VZ track, more than 4.5 um above the deep n-well of the nuller's pocket. The bias ports and EN
are labelled on metal 2 at the left edge. INN and INP run from the pair's gate bars in metal 4, under the Z wire
and the FULL wire, to the right edge, where INN sits 7 um and INP 10 um below OUT's stub, so the top cell's feedback
strap stays short.
`signoff/refbuf_core.toml` checks the core with both DRC decks and LVS, and holds the locked row pm_core on it.

![Layout of refbuf_core](doc/layout_core.png)

The bias cell is drawn by `layout/bias.py` into `build/gds/refbuf_bias.gds`, 52 x 37 um. MN1 sits in the middle
of MN2's sixteen fingers with MN4 and MN5 on either side, each diffusion with a dummy at both ends, and the VBP
units MP1, MP2 (two units), MP3 and MP6 share one row of the core's 5 um unit finger above it, MP1's drain right
over MN1's. R1 is three equal segments with a dummy strip at each end in its own p-tap ring below MN2. MS2,
MS3 and its series switch MS4 share a p-tap ring with GATE's long pull-down XND1, MS1 has an n-tap ring of its
own, and the EN inverter and the other power-down switches sit at the bottom right corner. VBP, VBPF, VBPC, VBNC and VBN are labelled on metal 2 at the right edge in that order from the top, as the
core's bias ports face them, VDD and VSS on metal 3 along the top and bottom edges, and EN on metal 2 at the
bottom edge. `signoff/refbuf_bias.toml` checks it with DRC, LVS and the start-up row startup_bias.

The test-bus cell is drawn by `layout/atb.py` into `build/gds/refbuf_atb.gds`, 26.1 x 13.4 um, its PMOS in a band on
the VDD rail at the bottom and its NMOS under the VSS rail at the top. The tap XM8 sits between two dummies tied to
VDD, a vertical 5 um finger with its gate bar on top like the VBP units of the bias, beside its switch XM7 on the
left under the VBP and EN ports. The NAND and both inverters are in the middle, and the bias-current gate and TG_OUT
on the right, with the tap's pull-up XM11 in the n-well ring of the gate's PMOS, where OUT leaves on metal 3 at the bottom edge and ATB rises to the top edge beside ATB_VOUT and
ATB_IBIAS. `signoff/refbuf_atb.toml` checks the cell with both DRC decks and LVS, and holds the project's row
atb_vout on it at the five corners.

Each of the three cells' configurations lists all three drawn cells with their layouts, so no neighbour of the
cell a row is about runs as a bare schematic, and every row of `signoff/refbuf.toml` simulates the three
extracted cells. The pictures are made by `make layout-png` (`layout/png.py`) from the built GDS files.

The crossings of the ranges (fast at 1.6 V, slow at 1.95 V, and passives against transistors) were run once with
`make crossings`, outside CI, on the whole macro drawn (the bias, core and test bus extracted) at commit edd875c,
whose circuit is the one here. The start-up, pd, loop, step, trim and test-bus benches run there, the step at code
0 and at both full trim codes. The stress bench does not. Every row that they carry is met at every crossing (the
slowest wake 1.96 us at ss_lowrc_cold, the largest wake overshoot 2.66 mV at ff_highrc_hot), and the figures are in `doc/crossings.rst`. Rows that the sign-off holds at tt only, such as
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

Hold ATB at 0.5 V while you read the bias current, and read VOUT on the bus with a meter of 10 MOhm or more.
TG_OUT's on-resistance divides with the meter, so a 100 kOhm input reads VOUT about 2% low, more than the whole
trim span. At most one of ATB_VOUT and ATB_IBIAS may be high. Note that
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
| `make check` | draws the layout, compiles the register for d_cosim, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs the unit tests of the measurement code; this is the test command of CI |
| `make layout` | draws the bias, core and test bus into `build/gds/`, assembles the top cell `build/gds/refbuf.gds` and writes its LEF `build/lef/refbuf.lef` with Magic |
| `make cosim` | compiles the register for the mixed-signal bench into `build/cosim/refbuf_tmr.vvp` |
| `make plots` | draws the datasheet's curves and writes its electrical table from the last `make check` |
| `make layout-png` | draws the layout and writes the pictures `doc/layout_macro.png` and `doc/layout_core.png` |
| `make optable` | writes the operating-point table `doc/operating_point.rst` at all five corners |
| `make crossings` | runs the crossing corners of `sweeps/crossings.toml` and writes `doc/crossings.rst` |
| `make trimlin` | steps every trim code on 30 mismatch samples at tt (`sweeps/trimlin.toml`) and writes `doc/trimlin.rst` |
| `make results` | copies the results table of the last `make check` into this file |
| `make pintable` | writes the datasheet's pin table `doc/datasheet_pins.rst` from the LEF |

On a clean clone of commit 5bbf81b beside the shared lock, with an empty HOME, `.ci/run` (which calls `make check`)
took 33 min 42 s of wall time on an 8-core machine. That covers the four
drawn layouts and the LEF, the five configurations with their eleven planted faults, the flow and the unit tests.
`signoff run signoff/refbuf.toml` takes about 27 minutes of it: 17 minutes for its rows, of which the trim search
(150 mismatch samples of eight to ten settled 11 us transients each) is the largest and the stress bench's 20
runs of the whole macro add about 3, and 9 minutes for its seven faults, each of which draws the layout again and
reruns its row at every corner of that row. The four configurations of the drawn cells take about 8 minutes
together.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | the test-mode register in SystemVerilog |
| model/ | the real-number model of the buffer and its Icarus step testbench |
| tb/ | the register's self-checking testbench and reset test in Icarus |
| flow/ | the script, configuration and constraints that take the register through the stock OpenROAD flow, and the reader of its reports |
| benches/ | ngspice testbenches, one per figure group, `measure.py`, which reads their waveforms, and the command benches `model.py` (the model against the transistors) and `trimsearch.py` (the production trim search), each with the plain decks it fills |
| layout/ | the layout scripts: the shared drawing parts, the core with its trim DAC, the bias, the test bus, the top cell, the Magic script that writes the LEF, and the picture of a GDS |
| signoff/ | the sign-off configurations of the whole buffer and of each drawn cell, the locked limits and the pending list |
| scripts/ | the generators of the operating-point, crossings and results tables, of the datasheet's curves, electrical table and pin table, and the trim linearity sweep |
| sweeps/ | the crossing corners, a configuration outside sign-off |
| tests/ | unit tests of the measurement code, their input cases and the planted faults |
| doc/ | datasheet with its curves, model, test-mode register, operating point, crossings, design review, design notes and the layout pictures |
