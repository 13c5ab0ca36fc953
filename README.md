# scion-therm

scion-therm is a duty-cycled junction-temperature sensor channel for an automotive
motor-control chip on IHP SG13G2. A resistorless MOS PTAT core gives about
1.04 mV/K, a unity-gain buffer drives it onto the chip ADC's sample capacitor, and a
comparator with hysteresis raises an over-temperature flag against a threshold from
outside. A small controller wakes the channel, waits for it to settle, strobes the ADC,
latches the flag and puts the channel back to sleep. Every device is an sg13_lv device,
and the channel runs from 1.08 to 1.32 V over -40 to 150 C.

The core and the bias loop have been revised since the first cut. The core's saturated
pair devices sit on cascodes that hold their drain voltages, and the stack stands on a
triode lift so that the bottom cell stays in weak inversion at ff and 150 C. The bias
loop drives its gate line with a follower, and the capacitor that sets the follower's
level is held behind a switch through power-down, so a wake starts from the last
operating point. Every block is a hand-written schematic,
the PTAT core is also drawn in Magic Tcl, and every miss is listed in `signoff/pending`.

## Block diagram

```
 VDDA ─┬──────────────┬─────────────────┬──────────────────┐
       │              │                 │                  │
   ┌───┴────┐   ┌─────┴──────┐    ┌─────┴─────┐      ┌─────┴──────┐
PD─┤startup ├──►│ ptat_bias  │───►│ ptat_core ├─VPTAT┤  buffer    ├─VOUT─► ADC (1 kohm, switch, 2 pF)
   │        ├──►│ mirror loop│    │ 4 cells on│  │   └────────────┘
   └────────┘   │ triode MOS │    │ a lift    │  │   ┌────────────┐
  KICK, DRIVE   │ driven line│    └───────────┘  └───┤ comparator ├─OT_RAW─┐
                │ held level │                       │            │        │
                └─────┬──────┘  PBIAS ──────────────►│ hysteresis │◄─VTH   │
                      └──────────────────────────────┤            │◄─OT_FLAG
                                                     └────────────┘        │
 CLK, RST_N, START, SETTLE[6:0] ──► therm_ctrl ◄───────────────────────────┘
                                     │ PD (to every analog block), SAMPLE, OT_FLAG, READY
```

## Results

Every channel bench simulates the drawn core's extraction (capacitance only) with the
other blocks' schematics and their estimated wire loads. The model's rows come from
`model/therm_model.py`, fed by block runs on the same netlists. "CI run" is
`signoff run signoff/therm.toml` as `make test` calls it, at commit 40ea544, over the
corners typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 150 C),
and at -40 and 150 C where a row asks for both ends. signoff labels the channel's figures
"schematic" because the other blocks are.

| Row | Limit | Figure (typ, slow, fast) | Source and run |
|---|---|---|---|
| Nonlinearity | 1.5 C | 0.60, 0.62, 0.65 C | extracted core, tempsweep, CI run |
| Nonlinearity, drawn core alone | 1.5 C, own row | 0.60, 0.62, 0.65 C | extracted core, core_alone_tempsweep, `signoff run signoff/ptat_core.toml` in the same CI run |
| Nonlinearity stretch | 0.75 C | met at every corner | extracted core, tempsweep |
| Slope | about 0.93 mV/K | 1.042, 1.016, 1.034 mV/K (VPTAT 1.10 to 1.14 times 0.93 mV/K times T, open) | extracted core, tempsweep |
| Pair headroom (min VDS / Ut) | 5, own row | 5.69, 5.42, 5.37 Ut; 5.20 Ut at ff, 1.08 V | extracted core, tempsweep |
| Pair inversion (max IC) | 0.1, own row | 0.090, 0.090, 0.088; 0.086 at ff, 1.08 V | extracted core, tempsweep |
| Rise and fall spreads, 30 samples | sigma 0.67 mV, own rows | rise 0.25, 0.12, 0.24 mV; fall 0.17, 0.18, 0.16 mV | extracted core, tempsweep, 30 samples |
| Core cell loops | 45 deg and 1 us, own rows | 55.7 deg or more, 0.69 us or less | core_cells |
| Trimmed error, 3 sigma of 30 samples, worst of -40, 0, 60, 100 and 150 C | 3 C | 0.96, 0.72, 0.89 C | model, CI run |
| Model against the transistors | 0.3 C at typ | 0.575 C (missed) | model against model_sweep, CI run |
| Average current at 1 kHz, both supplies | 2 uA, stretch | 0.76, 0.52, 5.37 uA (missed at fast) | model, CI run |
| Wake-up after sleeps under 15 us | 20 us | 9.4 and 12.6, 10.7 and 10.4, 8.2 and 15.4 us (-40 and 150 C) | cycle |
| First wake after power-on | 20 us, own row | 16.5 and 24.5, 10.2 and 14.3, 16.1 and 23.7 us (missed at 150 C) | first_wake |
| Wake after 1 ms of power-down | 20 us, own row | 10.7 and 25.9, 17.3 and 24.6, 11.2 and 6.5 us (missed at 150 C) | sleep_wake |
| Sample error after sleeps under 15 us | 0.5 C | at most 0.18 C | cycle |
| Flag decisions | 0 wrong | 0 | cycle |
| Active current | 25 uA | 22.4 uA at typ, 27 C | cycle |
| Power-down current at 150 C | 1 uA | 0.47, 0.43, 0.55 uA | cycle |
| Line sensitivity | 0.5 C | 1.19, 3.35, 0.82 C (missed) | line |
| Bias loop current over the supply | 1.5 %, own row | 1.89, 1.97, 1.95 % (missed) | line |
| Bias loop alone, 8x over 1x current | 1.1, own row | 1.10 to 1.18 | loop_alone |
| Triode gate headroom | 0.15 V, own row | 0.30 to 0.77 V | loop_alone |
| Start-up kick left once the loop runs | 0.1 %, own row | at most 5.2e-4 % | startup |
| Start-up after a 100 us supply ramp, PD low | 20 us | 2.9 to 11.5 us | startup |
| Core loop phase margin | 45 deg | 49.1 to 123.4 deg | core_loop |
| Buffer phase margin | 45 deg | 66.0 to 99.4 deg | buffer_loop |
| Hysteresis, wrong flags | 0, own row | 0 | hysteresis |
| Sampled noise, estimate from .noise | 0.1 C rms | 0.088 and 0.121, 0.084 and 0.109, 0.093 and 0.131 C at -40 and 150 C (missed at 150 C) | noise |
| Kit resistor noise over 4kTR | 0.8 to 1.25, own row | 1.00 | noise |
| Buffer offset drift, -40 to 150 C, worst of 30 samples | about 0.16 mV of the error budget | 0.108, 0.095, 0.353 mV (no row yet, see pending) | buffer_offset, `signoff sim ... --samples 30` at commit 8276b86 |
| Controller bench | 0 failures, 0 unknown outputs | 0 and 0 | controller_bench |
| Controller setup and hold slack, slow and fast corners, 5 % derate | 0 ns, own rows | 9.0423 and 0.1217 ns | controller_flow |
| Controller routing violations | 0 | 0 | controller_flow |

![VPTAT over temperature at the three corners](doc/figures/vptat.png)

![Trimmed error over 30 mismatch samples](doc/figures/trim_error.png)

![Two conversions at typ](doc/figures/cycle_typ.png)

![Wake at typ and 150 C](doc/figures/wake_150.png)

![Rise and fall over 30 mismatch samples at typ](doc/figures/rise_fall_spread.png)

The plots are made by `make figures` (`tools/plot_curves.py`) from the tables of the CI
run.

Open problems, each with its figure, are in `signoff/pending`. The largest are the wake
after a long sleep and the first wake after power-on at 150 C (the bias loop rebuilds
DRIVE at the pace of its slow mode of about 5 us), the line sensitivity (the loop current
still moves 1.9 to 2.0 % over the supply, and at slow the top cells' copies are near triode
at 1.08 V), the sampled noise at 150 C, 1.1 to 1.3 times its budget after the buffer's
larger Miller capacitor, the model's agreement with the transistors, VPTAT's level, which the lift raises to 1.10 to
1.14 times 0.93 mV/K times T, and the leakage compensation, which the held-VDS core does
not have (see `doc/design_notes.rst`).

The cycle bench converts volts to C with the slope that its own DC sweep fits at that
corner. The device data behind the sizing are in `doc/device_data.rst`, the design
failures met so far in `doc/design_notes.rst`, the review table in
`doc/design_review.rst`, and the runs at the range crossings (sf and fs at both ends of
supply and temperature, ss and ff at 1.08 V and 150 C, typical transistors with bcs and
wcs passives) in `doc/crossings.rst`, made by `make crossings`.

## Getting started

```
make typ     # one wake-sample-sleep cycle of the whole channel at typ and 27 C
make test    # builds everything, runs the unit tests and signs off each configuration
```

`make test` needs ngspice 45 with XSPICE and its Icarus shim, Yosys with read_slang,
Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with NumPy and pytest,
and `signoff`, the sign-off command of this machine. `signoff` is a tool the project
needs and does not contain, and its last line decides: only SIGNOFF PASS is signed off.
While rows stand in `signoff/pending` a run ends in SIGNOFF OPEN at best.

## Make targets

| Target | What it does |
|---|---|
| `make typ` | the cycle bench at typ, 27 C (and the rows' -40 and 150 C points) |
| `make corners` | the cycle bench at every corner at -40 and 150 C |
| `make tempsweep CORNER=slow` | VPTAT from -40 to 150 C at one corner |
| `make model CORNER=fast` | the model at one corner: its block runs, agreement with the transistors and average current, and the trimmed error over 30 mismatch samples |
| `make build` | the controller's gate netlist and co-simulation model, and the core's GDS |
| `make unit` | the unit tests |
| `make test` | build, unit tests and `signoff run` on each configuration in `signoff/` |
| `make controller-bench` | the self-checking Icarus bench of the controller |
| `make controller-flow` | the controller through OpenROAD-flow-scripts in `build/flow`, with its worst slack at slow and fast and its routing violations |
| `make core-layout` | draws the core with Magic and signs it off alone: DRC, LVS, extraction and the core_alone_tempsweep |
| `make core-layout-figure` | the core layout picture, from the GDS |
| `make figures` | the README's curves from the tables of the last CI run (needs matplotlib in `PYTHON_EXE`) |
| `make kit-rules` | our own LU.b and wide-line space check of the drawn core (`GDS=... CELL=...` for another layout) |
| `make crossings` | every channel bench at the twelve range crossings of `crossings/therm.toml`, outside CI, into `doc/crossings.rst` |

`python3 tools/mismatch_groups.py --corner typ` runs tempsweep over 30 mismatch samples with
one device group's mismatch switched off at a time (about a minute on 8 cores).

## Blocks and ports

Each block is one hand-written SPICE subcircuit in `circuits/`. `therm_channel` only
wires the leaves and makes PDB with a kit inverter.

| Cell | Ports | Change from the plan |
|---|---|---|
| `ptat_bias` | VDDA VSSA PD PDB PBIAS FOLLOW GATE DRIVE | FOLLOW and GATE are the two ends of the pair-gate loop, joined in `therm_channel`, so the core_loop and loop_alone benches can break the loop there. PBIAS is driven by a follower from the 8x drain, not by a diode, and the follower's gate capacitor is held behind a PMOS switch while PD is high. DRIVE is the gate of the triode resistors and their 0.48u/20u diode. |
| `ptat_core` | VDDA VSSA PBIAS DRIVE VPTAT F1 F2 F3 F4 G1 G2 G3 G4 | DRIVE gates the triode lift under the stack. Each follower output F(k) and its gate line G(k) are joined in `therm_channel`, so the core_cells bench can break each cell's loop. |
| `startup` | VDDA VSSA PD PDB PBIAS KICK DRIVE | PD and KICK are not used. The kick pulls PBIAS into DRIVE until two PMOS copies outrun a fixed reference. |
| `buffer` | VDDA VSSA PD PDB PBIAS INP INN OUT | INN is joined to OUT in `therm_channel`, so the buffer_loop bench can break the loop for its probe. |
| `comparator` | VDDA VSSA PD PDB PBIAS INP INN FLAG OUT | none |
| `therm_channel` | VDDA VSSA PD VTH FLAG VPTAT VOUT OT_RAW | top of the analog channel |
| `therm_ctrl` | CLK RST_N START SETTLE[6:0] OT_RAW PD SAMPLE OT_FLAG READY | `rtl/therm_ctrl.sv` on VDDD |

## Core layout

`layout/ptat_core.tcl` places the kit's Magic device generators for the core and wires
them with its own metal. Each pair row repeats an 18-finger period (MC, 16 MS fingers, MC),
so every period is its own common centroid, and ends in dummy fingers on VSSA. Cell 2 has
13 units, so its middle row holds five, and the odd MC finger stands alone in the middle
between two mirrored pieces. The lift, cascodes, followers, sinks and the PMOS follower
XMPB1 fill the rows above. XMPB1 sits in its own well, whose guard ring is on B1. The PMOS
copies sit in a grid inside a ring of dummies. The 18 stacks are point-symmetric about its
centre, and the eight single follower copies take the row ends. The four MIM capacitors
sit in a row on top. Every instance is placed unrotated, and every copy runs from VDDA on
its left. The core measures 49,142 um^2, with no DRC error in the kit's deck, an LVS match
and no LU.b or wide-line space error in our own check (`make core-layout` and
`make kit-rules`).

![The drawn PTAT core](doc/figures/ptat_core_layout.png)

The core's configuration `signoff/ptat_core.toml` simulates the extracted core in the
schematic channel (0.60, 0.62 and 0.65 C at typ, slow and fast in the CI run), and `signoff/therm.toml`
simulates the same extraction in every bench. Extraction numbers the devices afresh, so
tempsweep takes the pair currents as each cell's unit count times a core unit, which it
measures in the bias loop's XPA0 pair.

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

The controller's clock is gated in SLEEP by the kit's clock gate `sg13g2_lgcp_1`, and only
the START detector, one flip-flop, stays on the free-running clock. PD therefore falls one
clock cycle after the edge that sees START, a cycle later than in the first cut, and the
channel benches raise START a cycle earlier to keep their conversions where they were.
`benches/ctrl_gates.spice` runs the gate netlist on transistors through 13 us of sleep and
one conversion and writes its VDDD current, which `tools/measure/ctrl_supply.py` averages
over the sleep and over the time PD is low. The model runs it for the controller's share
of the average current. With 1 ns clock edges the controller draws 0.043 uA in sleep at
typ, against 0.252 uA without the gate, and 0.45 uA while PD is low. At ff, 1.32 V and
150 C its cells leak 4.2 uA.

## Controller layout

`tools/controller_flow.sh` takes `rtl/therm_ctrl.sv` through OpenROAD-flow-scripts on its
ihp-sg13g2 platform (`flow/config.mk`, `flow/therm_ctrl.sdc`) in its own folder, `build/flow`
or the bench's run folder. The flow reads the RTL as it is, and a kit cell instantiated in it
comes from the Liberty that its Yosys reads. It repairs and times the kit's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners together, with a 5 % derate on cells and
nets at both. The script prints the worst setup and hold slack over both corners after
extraction and the detailed router's last violation count, which
`tools/measure/flow_report.py` reads from the flow's own report and log.

| Port | Constraint |
|---|---|
| CLK | 1 MHz, 50 % duty cycle, as the benches drive it |
| START, SETTLE[6:0], RST_N | 0.1 to 400 ns after the registers' mean clock arrival (the chip's digital side) |
| OT_RAW | asynchronous, 10 ns at most into the synchroniser, no hold check |
| PD, SAMPLE, OT_FLAG, READY | 0 to 400 ns before the next mean clock arrival |

The worst setup slack is that of OT_RAW's 10 ns bound. The clocked paths keep about
600 ns. The run is deterministic (fixed router seed, same database at every step in two
runs) and takes about 80 s on two cores.

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the
project.

| Fault | What it breaks | Caught by |
|---|---|---|
| `startup_no_kick` | the start-up kick devices are removed | the startup bench at slow and -40 C gives no value, because VPTAT never gets within 0.5 C |
| `startup_no_kick_cycle` | the same patch | the cycle bench at slow and -40 C refuses the channel, because its DC sweep finds VPTAT at 0.11 V, about half of its level |
| `ctrl_no_sync` | OT_RAW passes one flip-flop instead of two | controller_bench |
| `bias_pair_small` | the bias loop's 1x pair device is drawn at a tenth of its width and length | the model at typ: its trimmed error at 150 C spreads past 3 C at 3 sigma over 30 samples (trim_error_150_typ, own row) |
| `core_well_on_drain` | the guard ring of XMPB1's own well is joined to its drain strip, so the well sits on VSSA instead of B1 | LVS of `signoff/ptat_core.toml` (B1 unmatched) |

Without the kick the loop stays at zero current after the ramp and after a wake. Since
the buffer's bias got its low-pass, the cycle bench's DC sweep settles on the dead loop as
well, and the bench stops there. Before, the DC analyses found the running loop and the
fault showed as a sample error of 63 C.

## Continuous integration

`.ci/run` installs the Debian and Python packages it needs, prints `signoff/pending`
and calls `make test`, which draws the core, runs the unit tests and `make kit-rules`,
and signs off `signoff/ptat_core.toml` and `signoff/therm.toml`. On a clean clone with an
empty HOME the CI run at commit 40ea544 took 32 min 52 s of wall time on 8 cores, the
faults included. The model takes most of the growth over the earlier 25 min: its nominal
run at each corner holds a cycle and the controller on transistors, and the model's fault
runs its typ samples with and without the patch. The core's
configuration ends in SIGNOFF PASS, and the channel's in SIGNOFF OPEN while its rows stand
in `signoff/pending`.
