# scion-therm

scion-therm is a duty-cycled junction-temperature sensor channel for an automotive
motor-control chip on IHP SG13G2. A resistorless MOS PTAT core gives about
0.85 mV/K, a unity-gain buffer drives it onto the chip ADC's sample capacitor, and a
comparator with hysteresis raises an over-temperature flag against a threshold from
outside. A small controller wakes the channel, waits for it to settle, strobes the ADC,
latches the flag and puts the channel back to sleep. Every device is an sg13_lv device,
and the channel runs from 1.08 to 1.32 V over -40 to 150 C.

This is the first cut: every block is a hand-written schematic that works at the
typical corner, every bench of the specification's rows is in place, and every miss is
listed in `signoff/pending`. The PTAT core is drawn in Magic Tcl; every other block is
still a schematic.

## Block diagram

```
 VDDA ─┬──────────────┬─────────────────┬──────────────────┐
       │              │                 │                  │
   ┌───┴────┐   ┌─────┴──────┐    ┌─────┴─────┐      ┌─────┴──────┐
PD─┤startup ├──►│ ptat_bias  │───►│ ptat_core ├─VPTAT┤  buffer    ├─VOUT─► ADC (1 kohm, switch, 2 pF)
   │        ├──►│ mirror loop│    │ 4 cells + │  │   └────────────┘
   └────────┘   │ triode MOS │    │ dummies   │  │   ┌────────────┐
  KICK, DRIVE   │ Miller cap │    └───────────┘  └───┤ comparator ├─OT_RAW─┐
                └─────┬──────┘  PBIAS ──────────────►│ hysteresis │◄─VTH   │
                      └──────────────────────────────┤            │◄─OT_FLAG
                                                     └────────────┘        │
 CLK, RST_N, START, SETTLE[6:0] ──► therm_ctrl ◄───────────────────────────┘
                                     │ PD (to every analog block), SAMPLE, OT_FLAG, READY
```

## Results

Every figure below is from the schematic netlists with estimated wire loads unless its
row says extracted, and none is from the model. "CI run" is `signoff run signoff/therm.toml`
as `make test` calls it, over the corners typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V,
-40 C) and fast (ff, 1.32 V, 150 C), and at -40 and 150 C where a row asks for both
ends.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Nonlinearity | 1.5 C | 4.64 C typ, 2.33 C slow, 34.0 C fast (missed) | tempsweep, CI run |
| Nonlinearity, uncompensated core | 1.5 C, own stretch row | 4.63 C typ, 2.34 C slow, 33.9 C fast (missed) | tempsweep_plain, CI run |
| Nonlinearity, drawn core (extracted) | 1.5 C, own row | 4.69 C typ, 2.33 C slow, 34.0 C fast (missed) | core_alone_tempsweep, `make core-layout` |
| Slope | about 0.93 mV/K | 0.846 typ, 0.827 slow, 0.801 fast mV/K | tempsweep, CI run |
| Pair headroom (min VDS / Ut, 5 needed) | plan | 4.95 typ, 6.78 slow, 0.74 fast | tempsweep, CI run |
| Pair inversion (max IC, under 0.1) | plan | 0.097 typ, 0.068 slow, 0.119 fast | tempsweep, CI run |
| Wake-up | 20 us | 14.5 us typ; at most 18.9 us over the corners at -40 and 150 C; no value at slow and 150 C (missed) | cycle, CI run |
| One cycle at typ, sample error | 0.5 C | 0.045 C | cycle, `make typ` |
| Sample error at every corner | 0.5 C | at most 0.42 C (fast, 150 C) | cycle, CI run |
| Flag decisions | 0 wrong | 0 | cycle, CI run |
| Active current | 25 uA | 10.4 uA | cycle at typ, CI run |
| Power-down current at 150 C | 1 uA | at most 0.185 uA (fast) | cycle, CI run |
| Line sensitivity | 0.5 C | 6.18 C typ, 5.79 to 6.18 C over the corners (missed) | line, CI run |
| Core loop phase margin | 45 deg | 88.0 to 94.7 deg | core_loop, CI run |
| Buffer phase margin | 45 deg | 70.9 to 95.3 deg | buffer_loop, CI run |
| Start-up after the ramp | 20 us | 0 to 11.8 us | startup, CI run |
| Hysteresis, wrong flags | 0, own row | 0 | hysteresis, CI run |
| Controller bench | 0 failures, 0 unknown outputs | 0 and 0 | controller_bench, CI run |
| Buffer offset drift, -40 to 150 C | about 0.16 mV of the error budget | under 0.04 mV without mismatch; over 30 samples 0.33 mV mean, 0.94 mV worst at typ (missed, no row yet) | buffer_offset, `signoff sim --samples 30` |
| Trim error, model agreement, average current, controller slack and routing | see the limits | not built yet | pending |

![VPTAT over temperature at the three corners](doc/figures/vptat.png)

![Two conversions at typ](doc/figures/cycle_typ.png)

Both plots are made by `tools/plot_curves.py` from the tables of the CI run. The slow curve
bends near 50 C, inside the range where the start-up kick lets go of the loop (each kick
device passes 84 nA at -40 C and 4 pA at 55 C at slow).

Open problems of this cut, each with its figure, are in `signoff/pending`. The largest
are the nonlinearity (barrier lowering in the pair devices, and MS1 out of saturation at
ff and 150 C), the line sensitivity (the bias loop current follows the supply), and the
start-up kick, which is not fully released at -40 C and holds the loop up at ss there.

The cycle bench converts volts to C with the slope that its own DC sweep fits at that
corner (0.846, 0.827 and 0.801 mV/K at typ, slow and fast).
A version of the core with cascodes that hold each saturated device's VDS, on a triode
lift, gave 0.23, 0.44 and 3.10 C of nonlinearity on a copy. It was not kept, because its
VPTAT came out at about 1.2 times 0.93 mV/K times T (see `doc/design_notes.rst`, Held VDS
and a triode lift).
The device data behind the sizing are in `doc/device_data.rst`, the design failures met
so far in `doc/design_notes.rst` and the review table in `doc/design_review.rst`.

## Getting started

```
make typ     # one wake-sample-sleep cycle of the whole channel at typ and 27 C
make test    # builds everything, runs the unit tests and signs off each configuration
```

`make test` needs ngspice 45 with XSPICE and its Icarus shim, Yosys with read_slang,
Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest,
and `signoff`, the sign-off command of this machine. `signoff` is a tool the project
needs and does not contain, and its last line decides: only SIGNOFF PASS is signed off.
While rows stand in `signoff/pending` a run ends in SIGNOFF OPEN at best.

## Make targets

| Target | What it does |
|---|---|
| `make typ` | the cycle bench at typ, 27 C (and the rows' -40 and 150 C points) |
| `make corners` | the cycle bench at every corner at -40 and 150 C |
| `make tempsweep CORNER=slow` | VPTAT from -40 to 150 C at one corner |
| `make build` | the uncompensated core and the controller's gate netlist and co-simulation model |
| `make unit` | the unit tests |
| `make test` | build, unit tests and `signoff run` on each configuration in `signoff/` |
| `make controller-bench` | the self-checking Icarus bench of the controller |
| `make core-layout` | draws the core with Magic and signs it off alone: DRC, LVS, extraction and the core_alone_tempsweep |
| `make core-layout-figure` | the core layout picture, from the GDS |
| `make kit-rules` | our own LU.b and wide-line space check of the drawn core (`GDS=... CELL=...` for another layout) |

Still to come: `make model CORNER=...` (trimmed error over temperature and mismatch).

## Blocks and ports

Each block is one hand-written SPICE subcircuit in `circuits/`. `therm_channel` only
wires the leaves and makes PDB with a kit inverter.

| Cell | Ports | Change from the plan |
|---|---|---|
| `ptat_bias` | VDDA VSSA PD PDB PBIAS FOLLOW GATE DRIVE | FOLLOW and GATE are the two ends of the loop, joined in `therm_channel`, so the core_loop bench can break the loop there. DRIVE is the gate of the triode resistor, which needs its own kick. |
| `ptat_core` | VDDA VSSA PBIAS VPTAT | none |
| `startup` | VDDA VSSA PD PDB PBIAS KICK DRIVE | KICK and DRIVE are the two kick outputs, because the loop has a second dead state with the triode resistor off. |
| `buffer` | VDDA VSSA PD PDB PBIAS INP INN OUT | INN is joined to OUT in `therm_channel`, so the buffer_loop bench can break the loop for its probe. |
| `comparator` | VDDA VSSA PD PDB PBIAS INP INN FLAG OUT | none |
| `therm_channel` | VDDA VSSA PD VTH FLAG VPTAT VOUT OT_RAW | top of the analog channel |
| `therm_ctrl` | CLK RST_N START SETTLE[6:0] OT_RAW PD SAMPLE OT_FLAG READY | `rtl/therm_ctrl.sv` on VDDD |

`ptat_core_plain` is made at build time from `circuits/ptat_core.spice` by
`tools/make_core_plain.py`, which drops the leakage-compensation dummies.

## Core layout

`layout/ptat_core.tcl` places the kit's Magic device generators for the core and wires
them with its own metal. Each pair row repeats an 18-finger period (MC, 16 MS fingers, MC),
so every period is its own common centroid, and ends in dummy fingers on VSSA. The PMOS
copies sit in a point-symmetric grid inside a ring of dummy stacks, and the compensation
dummies are spread evenly along one row. The core measures 150.8 x 245.3 um (36,983 um^2),
with no DRC error in the kit's deck, an LVS match, and no LU.b or wide-line space error
in our own check (`make core-layout`, `make kit-rules`). It is the first cut's core.

![The drawn PTAT core](doc/figures/ptat_core_layout.png)

The core's configuration `signoff/ptat_core.toml` simulates the extracted core in the
schematic channel. `signoff/therm.toml` still simulates the schematic core, because the
tempsweep bench probes the pair devices by name and extraction renumbers them.

## Controller in the channel benches

The build synthesises `rtl/therm_ctrl.sv` with Yosys onto the kit's sg13g2 cells
(`tools/synth_ctrl.tcl`). `tools/gates_to_spice.py` writes the gate netlist as a SPICE
subcircuit of kit cells, and `tools/cosim_wrapper.py` wraps the same netlist for
ngspice's d_cosim with Icarus, behind kit buffer cells on every pin. The channel benches
use the d_cosim model. On transistors the kit's flip-flops stopped the transient with
"timestep too small", and it ran at about 9 CPU-seconds per simulated microsecond,
which puts one 86 us cycle well over 4 CPU-minutes. Through d_cosim one cycle run at
slow and -40 C takes about 43 CPU-seconds, the DC sweep before it 0.6 s. `benches/ctrl_gates.spice` keeps the
transistor-level deck.

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the
project.

| Fault | What it breaks | Caught by |
|---|---|---|
| `startup_no_kick` | the start-up kick devices are removed | the startup bench at slow and -40 C gives no value, because VPTAT never gets within 0.5 C |
| `startup_no_kick_cycle` | the same patch | the cycle bench at slow and -40 C gives no figure, because VOUT is dead at the sample |
| `ctrl_no_sync` | OT_RAW passes one flip-flop instead of two | controller_bench |

The circuit fault that must move a model figure and the layout fault come with the model
and the layout.

## Continuous integration

`.ci/run` installs the Debian and Python packages it needs, prints `signoff/pending`
and calls `make test`, which draws the core, runs the unit tests and `make kit-rules`,
and signs off `signoff/ptat_core.toml` and `signoff/therm.toml`. On a clean clone with an
empty HOME the whole CI run took 3 min 10 s of wall time on 8 cores, the faults included.
Both configurations end in SIGNOFF OPEN while rows stand in `signoff/pending`.
