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
output or a copy of the bias current on the chip's analog test bus (ATB).

```
               VBP VBPF VBPC VBN VBNC
 +-------------+=====================+----------------------------------------------+
 | refbuf_bias |                     | refbuf_core                                  |
 | constant-gm |                     |  stage 1: M1/M2 n-LVT pair, M5 tail,         |
 | + start-up  |                     |           M3/M4 folding sources, M3C/M4C,    |
 +-------------+                     |           M6/M7 wide-swing mirror      -> X1 |
        | VBP                        |  stage 2: M8 (gate X1), M9 load       -> OUT |
        |                  VIN ----->| INP      MZ X1 to Z, CC Z to OUT             |
        |                      +---->| INN      replica M11, M12, M13 sets VZ       |
        |                      |     +----------------------------------------+-----+
        |                      |          OUT                                 |
        |                      +----------------------------------------------+---------> VOUT
        |                                                                     |
        |       +------------------------------+                              |
        +------>| refbuf_atb  TG_OUT, TG_IB,   |<-----------------------------+
                | bias-current tap             |-----> ATB
  ATB_VOUT ---->|                              |
  ATB_IBIAS --->|                              |
                +------------------------------+
```

## Results

<!-- results: written by scripts/results.py from the last signoff run; do not edit -->

From `signoff run signoff/refbuf.toml` (verdict OPEN) and `signoff run signoff/refbuf_core.toml`
(verdict PASS). Every row of the whole buffer simulates the core as extracted from its
layout (capacitance only), with the bias and test-bus cells from their schematics (junction areas and
estimated wire loads). The status reads "with the extracted core" for these rows; signoff itself calls them
"on the schematic" because two of the three cells are not drawn.

| Row | Limit | Worst | Unit | At | Status |
|---|---|---|---|---|---|
| function_tt | at most 2 | 0.010474 | mV | tt | met with the extracted core |
| function | at most 2 | 0.031145 | mV | ss_hot | met with the extracted core |
| startup | at most 10 | 2.0219 | us | ss_cold tramp=1u | met with the extracted core |
| supply_current | at most 500 | 321.27 | uA | tt | met with the extracted core |
| gain_dc | at least 60 | 94.611 | dB | ss_hot vin=1.3 | met with the extracted core |
| ugf_10p | at least 8 | 10.07 | MHz | ss_cold cload=10p | met with the extracted core |
| pm_2p | at least 55 | 98.028 | deg | ff_cold cload=2p | met with the extracted core |
| pm_20p | at least 55 | 64.211 | deg | ff_cold cload=20p | met with the extracted core |
| settle_up | at most 250 | 137.53 | ns | ss_hot cload=2p | met with the extracted core |
| settle_down | at most 250 | 144.22 | ns | ss_hot cload=20p | met with the extracted core |
| mc_pm_20p | at least 45 | 70.434 | deg | ss_cold cload=20p sample 15 | met with the extracted core |
| mc_offset | at most 10 | 4.1859 | mV | ss_cold sample 19 | met with the extracted core |
| model_settling | at most 15 | - | % | - | not measured |
| logic_bench | at most 0 | - |  | - | not measured |
| logic_reset | at most 0 | - |  | - | not measured |
| flow_violations | at most 0 | - |  | - | not measured |
| flow_slack_slow | at least 0 | - | ns | - | not measured |
| flow_slack_fast | at least 0 | - | ns | - | not measured |
| psrr_100k | at least 35 | 71.372 | dB | ss_hot | met with the extracted core (stretch) |
| pm_20p_high | at most 180 | 76.036 | deg | ss_hot cload=20p | met with the extracted core (stretch) |
| atb_vout | at most 1 | 0.31606 | mV | ss_hot | met with the extracted core |
| atb_ibias_min | at least 3 | 3.4388 | uA | ss_cold | met with the extracted core |
| atb_ibias_max | at most 8 | 6.9847 | uA | ff_hot | met with the extracted core |
| atb_isolation | at most 100 | 56.499 | nA | ff_hot | met with the extracted core |
| pm_atb_20p | at least 55 | 68.576 | deg | ff_cold atb_vout=1 cload=20p | met with the extracted core |
| pm_20p_vin | at least 55 | 63.758 | deg | ff_cold cload=20p vin=1.3 | met with the extracted core |
| pm_core | at least 55 | 64.211 | deg | ff_cold cload=20p | met on the extracted core (refbuf_core.toml) |

The drawn core covers 9525 um2 (refbuf_core.area_um2, DRC and LVS clean). The stretch goal
pm_spread_20p_deg (pm_20p_high - pm_20p) is 11.8 deg, against at most 10 deg.

<!-- end of results -->

The rows that are not measured yet belong to parts that are not built (the real-number model, the test-mode
register and its flow). They stand in `signoff/pending` with their reasons, together with every other item still
open.

## Layout

The amplifier core (both stages, the replica and nulling devices and the Miller capacitor) is drawn by
`scripts/layout_core.py` with klayout.db, and `make layout` writes `build/gds/refbuf_core.gds`. The GDS is not kept
in the repository; every `make check` draws it again. The input pair is a common centroid of two-finger units with
TAIL dummies at both ends, the folding sources are interdigitated ABBA ABBA, M13 is the eleventh finger of the M8
row, and M12 and MZ share one deep n-well pocket whose p-well is tied to VA. The core passes the kit's KLayout DRC
deck and Magic's full rules and matches its schematic in LVS, and every row above simulates its extracted netlist.

![Layout of refbuf_core](doc/layout_core.png)

The picture is made by `make layout-png` (`scripts/layout_png.py`) from the built GDS.

The crossings of the ranges (fast at 1.6 V, slow at 1.95 V, and passives against transistors) were run once with
`make crossings`, outside CI. Every row that the start-up, loop and test-bus benches carry is met there; the figures
are in `doc/crossings.rst`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 1.95 V |
| VSS | supply | ground |
| VIN | input | bandgap voltage, 1.1 to 1.3 V |
| VOUT | output | buffered reference, 2 to 20 pF of load |
| ATB | inout | chip's analog test bus |
| ATB_VOUT | input | high connects VOUT to ATB (1.8 V logic from the test-mode register) |
| ATB_IBIAS | input | high sources one bias unit current (about 5 uA at typical) into ATB |

Hold ATB at 0.5 V while you read the bias current. At most one of ATB_VOUT and ATB_IBIAS may be high. Note that
switching VOUT onto a discharged bus pulls VOUT down for a moment, because the output stage sources a fixed
current, so let the bus settle before you read it.

## Using the project

You need `signoff`, the project's sign-off tool, as installed on this machine. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. You also
need ngspice 45, Magic, Netgen and KLayout (which signoff calls for DRC, LVS and extraction), the sky130A PDK under
`$PDK_ROOT`, Python 3.11 or newer with the klayout module (`$PYTHON_EXE` if set, else `python3`) and GNU make.

| Command | What it does |
|---|---|
| `make sim` | runs every bench once at the typical corner and prints its figures |
| `make check` | draws the core, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs the unit tests of the measurement code; this is the test command of CI |
| `make layout` | draws the core into `build/gds/refbuf_core.gds` |
| `make layout-png` | draws the core and writes its picture `doc/layout_core.png` |
| `make optable` | writes the operating-point table `doc/operating_point.rst` at all five corners |
| `make crossings` | runs the crossing corners of `sweeps/crossings.toml` and writes `doc/crossings.rst` |
| `make results` | copies the results table of the last `make check` into this file |

On a clean clone with an empty HOME, `.ci/run` (which calls `make check`) took 3 min 6 s of wall time on an 8-core
machine, with both configurations, their planted faults and the unit tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/ | hand-written SPICE subcircuits, one block a file |
| benches/ | ngspice testbenches, one per figure group, and `measure.py`, which reads their waveforms |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| scripts/ | the layout script of the core and its picture, and the generators of the operating-point, crossings and results tables |
| sweeps/ | the crossing corners, a configuration outside sign-off |
| tests/ | unit tests of the measurement code, their input cases and the planted faults |
| doc/ | operating point, crossings, design review, design notes and the layout picture |
