Design notes
============

These notes keep each design failure we met while making the first cut of the
channel and while revising its core and bias loop, with its cause and the fix. Figures come from schematic runs of
``signoff sim signoff/therm.toml BENCH --corner CORNER`` unless a note says otherwise.
Only the note on the core layout has figures from an extracted layout.

Core slope too high at L = 1 um
-------------------------------

The first core used L = 1 um for the pair devices and gave VPTAT 28 % above
0.93 mV/K times T. The lv nMOS has a strong drain-induced barrier lowering (its
weak-inversion current rises 69 % for 0.5 V of VDS at L = 1 um and still 37 % at
L = 4 um, from single-device sweeps). The saturated device of each cell sees a larger
VDS than the conducting one, so the barrier lowering adds to every step. We moved to
L = 2 um and set the injected currents below the ratio that gives 0.93 mV/K on
paper. The slope is now 0.846 mV/K at typ (tempsweep, typ).

Nonlinearity from barrier lowering
----------------------------------

The same effect bends the curve. The VDS of each saturated device falls as the gate
voltages drop with temperature, so its barrier-lowering share of the step falls too.
The compensated core gives 4.64 C at typ, 2.35 C at slow and 34.0 C at fast
(tempsweep, schematic), against 1.5 C. The uncompensated core gives about the same
(4.63 C at typ), so junction leakage is not the cause there. The revised core holds
each saturated drain with a cascode (see Held drain voltages and a lift).
Longer devices only reduce the effect slowly, and the reverse short-channel effect
raises the threshold of long lv devices, which costs headroom at the hot end.

Hot end at ff and 150 C
-----------------------

At ff and 150 C a weak-inversion lv nMOS at IC 0.1 with its source on VSSA has a VGS
near zero, so the bottom cell's gate G1 sits at about 0 V. The follower level shift
then cannot hold MS1 in saturation, because it is referred to the same VSSA. MS1 keeps
27 mV of VDS there (0.74 Ut, 5 Ut needed), against 180 mV at tt and 150 C and 247 mV at
ss and 150 C (tempsweep at each corner), and the nonlinearity at fast is 34 C. The
chain current in MC1 also rises from 2.9 uA at 27 C to 4.9 uA at 150 C at tt, more than
the mu Ut^2 law of the loop gives, so the inversion level and the follower voltages
move with temperature as well. This is the
physics behind DR-1 of the plan's review, now in numbers. A fix needs a level shift
that is not referred to VSSA, or a bottom cell lifted off VSSA. The revised core stands
on a triode lift (see Held drain voltages and a lift).

Low-current state of the bias loop
----------------------------------

At ss and -40 C the bias loop settled in a second stable state with the triode
resistor MR off and the loop current a fraction of its design value. The start-up
kick only fed the pair gate. We added a second kick device into DRIVE, the gate of
the triode resistor, and lowered the ratio K of the triode resistor to its gate diode
to 2, because a larger K raised the diode stack past the 1.08 V supply. The source
lifts under the pair and the diode are 4u/2u, equal, so the body effect cancels.

Start-up release
----------------

With two nMOS in series as the pull-down of the start-up sense node, the kick stayed
half on after the loop had started. A single 0.15u/40u pull-down against two PMOS copies
of the loop current releases the kick once the loop runs at about half its current.
At ss and -40 C the kick device still conducts a little (the sense node settles near
0.55 V), so the loop is partly kick-supported there.

Kick still on at -40 C
----------------------

The start-up kick is not fully off at the cold end. The two sense copies only just
outrun the 0.15u/40u pull-down when the loop current is low, so at -40 C the sense node
settles at 0.77 V (typ) and 0.55 V (slow) instead of VDDA, and each kick device passes
42 nA at typ and 84 nA at slow against a loop current of 0.37 and 0.23 uA (DC sweeps of
the channel with the kick currents printed). At 27 and 150 C the kick leaks under 0.1 %
of the loop current. A sweep with the loop's PBIAS forced shows why the kick matters:
the 8x pair device asks for only 0.91 to 0.93 times the copy current at ss and -40 C at
every current, so the loop alone has no running state there and the kick holds it up.
At typ the ratio is 1.01 to 1.03 below 0.1 uA, barely above one, so the loop is nearly
degenerate in weak inversion. Three changes were tried on a copy of the channel:

#. MR at the same length as MD (2u/10u, still K = 2). The ratio rose to 1.2 to 1.4 at
   -40 C and the loop runs alone at every corner, but the loop current rose 25 %, max_ic
   reached 0.117 at typ, and the nonlinearity became 5.05 C at typ, 4.04 C at slow and
   20.7 C at fast (tempsweep on the copy). MR and MD at 13 um brought the current back
   and raised the nonlinearity to 6.12 C at typ and 57 C at fast.
#. A start-up that latches its kick off once four sense copies outrun the pull-down,
   with the kick supply cut by a PMOS in power-down. The kick then leaks only fA to pA,
   but the DC operating point of the cycle bench found the dead loop with the latch set,
   so every cycle figure was lost, and at slow and -40 C the loop crept and missed the
   start-up row.
#. MR at 2u/10u as in the first change, with four sense copies in the start-up instead
   of two. The kick then leaks 7 fA at typ and -40 C and under 0.05 % of the loop
   current at 150 C, start-up takes 0 to 6.2 us at every corner, and the wake at slow and
   150 C is met (19.7 us). But the sample error at fast and 150 C rose to 0.524 C, over
   its 0.5 C, the wake there gave no value, the active current at typ rose to 15.2 uA,
   and the nonlinearity was 5.05 C at typ, 4.04 C at slow and 20.7 C at fast (signoff
   run of the spec rows on the copy).

None of them went into the design. The redesigned loop releases its kick (see Bias loop
with a driven gate line).

Slow loop settling
------------------

A 0.6 pF Miller capacitor in the bias loop made the loop creep for about 50 us after a
wake. We reduced it to about 0.1 pF (8u x 8u MIM). The loop keeps 90 degrees of phase
margin (core_loop, typ at -40 and 150 C) and the channel wakes in 14.9 us at typ
(cycle, typ).

Line sensitivity
----------------

VPTAT rises 5.2 mV from 1.08 to 1.32 V at typ, 6.18 C against 0.5 C (line, typ). The
loop current rises 47 % over that range (0.316 to 0.465 uA in MB1), and the core moves
about 13.5 mV for each factor e of current, because its pair devices sit near IC 0.1.
The gate drive of the triode resistor is in moderate inversion, so the loop current
goes with a high power of the pair's step, and that step grows with the pair's drain
voltages through the barrier lowering. Three changes were tried on a copy of the bias
block and measured with the same supply sweep at typ:

#. An nMOS cascode on the 8x pair device, gate on NA. The loop current still rose from
   0.315 to 0.452 uA.
#. PMOS cascodes on the three loop branches with their gate from a long diode (1u/24u
   and 0.5u/20u tried). The cascode gate did not follow the supply (it moved 0.13 V
   for 0.24 V), and the loop current still rose from 0.316 to 0.448 uA.
#. Matched nMOS cascodes on both pair devices, gates on NA, 4 times the pair's density
   (2u/1u and 16u/1u), with a wider follower (2u/6u) so that the 8x cascode keeps some
   VDS at 1.08 V. The loop current then rose only 12 % and the line figure fell to
   1.82 C. But the loop current's temperature law changed, and the nonlinearity rose to
   7.12 C at typ, 4.34 C at slow and 70.7 C at fast (tempsweep on the modified copy).

None of them went into the design. A run that held the 8x pair device's drain at a fixed
voltage with an ideal source kept the pair's step flat to 1 mV over the supply, so the
drain voltage of that device is the main path. The redesigned loop cascodes that drain
(see Line sensitivity of the driven loop).

Slow wake at ss and 150 C
-------------------------

At ss, 1.08 V and 150 C the whole bias loop creeps after a wake: PBIAS falls from 646 to
624 mV and DRIVE rises from 481 to 519 mV between 5 and 60 us, with a time constant of
about 10 us, and VPTAT follows it from 416 to 421 mV. VOUT is still 0.43 mV (about 0.5 C)
from its DC value when SAMPLE rises, so the wake row has no value there. The loop's
current is only loosely defined (see the line sensitivity above), so its slow mode has
little restoring force. The redesigned loop has its own slow wake at 150 C (see Cycle
operating point at 150 C).

Power-down leakage
------------------

At ff, 1.32 V and 150 C one off lv nMOS of 10/1 um leaks 1.28 uA across the supply, two
in series still 0.42 uA, and the same pMOS 21.5 nA (Device data, Power-down leakage at the hot corner). So every
power-down path ends in an off PMOS, and the channel sleeps at 0.185 uA there (cycle,
fast at 150 C).

Those PMOS devices are off only while PD reaches VDDA. PD comes from the controller on
VDDD with no level shifter and drives the PDB inverter on VDDA and the PMOS devices XM10
and XM14 of the comparator's NOR gates. Every bench that raises PD takes its high level
and VDDA from the same {vdd}, so no run has PD high below VDDA. The datasheet ties the
two supplies to one rail.

Buffer
------

The mirror of the first stage is self-cascoded, so the lower device sits at a few Ut of
VDS and the first-stage output matches the mirror. The power-down clamp on the first
stage returns to PDB rather than VSSA, so in normal operation it sits at negative VGS
and leaks only pA. The compensation zero is a 62 kohm rppd resistor in series with a
7.8 pF Miller capacitor, above 1/gm of the second stage at every corner, so the zero stays
in the left half plane. A 2 pF capacitor at OUT and a low-pass on the buffer's own copy of
PBIAS were added for the sampled noise (see Sampled noise). The input pair has its well on
VDDA. Its width was first halved to keep the well junctions inside the power-down budget,
and went back to 16 um when the tail rose to 2.5 uA.

Comparator
----------

The hysteresis comes from one steered tail. FLAG sends the whole tail into the source
of the INP or the INN device, and the two sources are joined by a split rppd resistor,
so the shift is n times 0.25 uA times 3.46 kohm, about 1 mV each way, and does not
depend on gm. It scales with the PBIAS current (0.7 mV at 0.35 uA, 1.4 mV at 0.7 uA).
The power-down clamps on both load nodes are matched, because each leaks about 10 nA
at ff and 150 C in normal operation and one alone would shift the trip point. FLAG and
PD meet in a NOR gate, so the supply path in power-down ends in an off PMOS.

Controller on transistors
-------------------------

The kit's flip-flops stopped the transistor-level controller with "timestep too small"
at the default chgtol, and the channel transient ran at about 9 CPU-seconds per
simulated microsecond, so one 86 us cycle would take well over 4 CPU-minutes. The
benches run the same Yosys netlist in Icarus through d_cosim behind kit buffer cells
instead (benches/ctrl_gates.spice keeps the transistor-level deck). A cycle run at slow
and -40 C takes 61 CPU-seconds that way. The comparator's hysteresis bench, which keeps
one kit flip-flop, sets chgtol to 1e-16.

Controller clock gate
---------------------

The first cut clocked all 14 flip-flops of the controller through SLEEP. The clock now
passes the kit's clock gate sg13g2_lgcp_1, and only the START detector stays on CLK. The
detector holds its output until PD has fallen. A detector that could change on the gated
edge that reads it would race the gate's delay on silicon, and in Icarus at zero delay the
order of the two is not defined at all. PD therefore falls one cycle after the edge that
sees START, and the cycle bench raises START a cycle earlier so that its conversions keep
their times.

The transistor-level deck (benches/ctrl_gates.spice, averaged by
tools/measure/ctrl_supply.py) first ran with the 20 ns clock edges of the channel
benches. It gave 0.209 uA of VDDD current in sleep at typ, against 1.416 uA with the
first cut's netlist, and 0.686 against 1.563 uA while PD is low. In the first cut those
slow edges reached the clock input of every flip-flop, so most of its current was
short-circuit current in those inputs. The gated flip-flops see the gate's own sharp
edge, which is why the active current fell as well. With 1 ns clock edges, as from a
clock buffer, the sleep current is 0.043 uA with the gate and 0.252 uA without it (the
same netlists for 12 us, averaged from 2.5 to 11.5 us). What is left in sleep is the
gate's clock inverters, the detector and about 10 nA of leakage at typ. At ff, 1.32 V and
150 C the cells' leakage takes over, 4.23 uA in sleep.

The deck now has 1 ns clock edges and gives, for the model's average current:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sleep, uA
     - PD low, uA
   * - typ
     - 0.043
     - 0.451
   * - slow
     - 0.025
     - 0.373
   * - fast
     - 4.231
     - 4.855

These are from the model's controller run (benches/ctrl_gates.spice through the
corner's header, 43 us, about 5 CPU-minutes each).

The deck failed four times on the way. At the default chgtol it stopped at 37 us, in the
sleep, on a too small timestep at CLK, so it sets chgtol to 1e-16 as the hysteresis bench
does. Its supply measure read v(VDDD), which the save line left out, so every measure
after it failed. VDDD is now saved. At ss, 1.08 V and -40 C it stopped on clock edges
between 14.5 and 18 us, on RST_N or CLK, with 20 ns edges and any of a lower chgtol, a
10 ns step limit, gmin 1e-15, trap or maxord 2. 1 ns edges with 1 pS on every node
(rshunt 1e12, about 0.2 nA in all) ran through. The sub-ns steps at those edges then
printed as repeated times in the table at eight digits, which the post refuses, so the
deck prints fifteen.

One analysis per cycle run
--------------------------

Icarus runs once in an ngspice process. After the first analysis the co-simulation
reports a port count of zero and XSPICE prints a message in every later analysis, which
voids the run. The first cut's cycle deck was therefore one transient and converted
volts to C with a fixed 0.80 mV/K. The cycle bench is now a command bench
(`tools/cycle_bench.py`) that runs two ngspice processes in its run folder. The first is
the channel's DC sweep from -40 to 150 C without the controller, which gives the slope.
The second is the transient, whose flag thresholds take 3 C of that slope plus the
hysteresis. The transient's DC reference is still its own operating point, taken with
PD held low by a bench switch that opens at 0.1 us. The fitted slopes are 0.846, 0.827 and
0.801 mV/K at typ, slow and fast, the same as tempsweep's, and the sample errors in volts
are unchanged to 0.5 uV (cycle at each corner).

SAMPLE edge in the wake window
------------------------------

The first wake figure at typ was 20.0 us, exactly the window. The SAMPLE edge couples
into VOUT through the overlap capacitance of the ADC switch a few ns before SAMPLE
crosses any level, about 1 mV, and the window ended on that edge. The wake window now
closes 0.1 us before SAMPLE starts to rise, and the sample is read where SAMPLE begins
to fall (95 % of the supply), before the switch injects its channel charge into the
capacitor.

Bottom cell at ff and 150 C
---------------------------

We compared the three ways out of the hot-end problem before touching the chain. A
DC sweep of one lv nMOS (W 10 um, L 2 um, source and bulk on VSSA, VDS 0.1 V) at ff and
150 C gives IC 0.10 at VGS = 0 and IC 0.58 at VGS = 0.1 V. At tt and 150 C, VGS = 0.1 V
gives IC 0.34. The gate does not depend on the supply, so 1.08 V and 1.32 V are the same
case here.

#. Active drive. With MC1's source on VSSA and IC under 0.1, G1 must sit at or below
   0 V at ff and 150 C, so no pull-down to VSSA can hold it there, and a drive only
   works with MC1 above IC 0.1. We did not build it.
#. Cell 1 at a higher inversion level. G1 needs IC of about 0.6 to reach 0.1 V, six
   times the inversion limit of the pair devices. We set it aside for that reason.
#. Lift. The stack stands on a triode device gated by the loop's DRIVE. We tried it on
   a copy of the channel, see the next note.

So only the lift keeps every pair device in weak inversion. The loop's own pair has the
same problem and needs a lift of its own.

Held VDS and a triode lift (attempt, not kept)
----------------------------------------------

We first tried the core with ideal current sources and an ideal cascode, an E source
that holds each MS at a fixed VDS. This run showed that barrier lowering alone makes the
bow (tt, currents rising as T^0.5):

* MS VDS set by the follower, as in the first cut: 6.8 C.
* Constant 0.2 V: 0.25 C.
* Constant 0.4 V: 0.52 C.
* 6 Ut: 0.73 C.
* 0.25 V falling 1 mV/K: 4.3 C.

Making the saturated devices four times longer took 6.8 C only to 6.0 C. So we built the
cascodes on a copy of the channel:

* Each MS gets an nMOS cascode a quarter of its width. Its gate B(k) comes from a second,
  wide, weak-inversion follower off the cascode's drain, and G(k) from a long
  strong-inversion follower, so B(k) - G(k) sets the VDS.
* MS1's cascode takes B2, because G1's sink goes into triode at 150 C.
* The stack stands on a 16.8u/20u triode device on DRIVE.
* In the loop, both pair sources stand on triode devices (1.6u/20u and 1.1u/20u), with
  the strong-inversion diode (0.9u/20u) also on VSSA.
* The pair drains are cascoded from a diode on VSSA.
* The loop's PMOS unit goes to 2u/12u.
* The power-down PMOS goes to 1u/1u, because the 0.13u switch leaked into PBIAS at ff and
  150 C and the loop current collapsed above 120 C.
* A third kick goes into the cascode gate.

Runs on the copy, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - nonlinearity_c (tempsweep)
     - 0.23
     - 0.44
     - 3.10
   * - slope, mV/K
     - 1.158
     - 1.117
     - 1.113
   * - min_vds_ut
     - 6.39
     - 6.00
     - 5.98
   * - max_ic
     - 0.054
     - 0.054
     - 0.049

Further runs on the copy, schematic:

* line_c at typ: 2.57 C. The loop alone moved 2.9 % over the supply (DC sweep of the bias
  block at typ).
* core_loop phase margin at typ: 38 degrees at -40 C and 53 degrees at 150 C. A Miller
  capacitor of 11u x 11u raised the first only to 40 degrees.
* startup at typ: 6.3 us at -40 C. At 150 C VPTAT was still 15 mV from final at 140 us.

The copy was not kept, because its VPTAT is about 1.2 times 0.93 mV/K times T: 0.360 V at
27 C against 0.279 V. That is outside the 25 % window in which every bench prints figures
(cycle at typ, and startup at fast and -40 C gave no value). Two things raise it:

* The lift adds about 2 Ut.
* The held VDS removes the falling barrier-lowering share that had kept the first cut's
  slope down, so the cells give about 0.98 mV/K against 0.88 on paper.

Each cell's step is at least Ut ln 9 at 8:1, so the ratios can't bring it back. Lowering
the lift (25u and 34u) brought the ratio under 1.2 but put fast at 14 and 53 C. A
narrower B follower made typ 3.1 C. The next step is a lift that does not add to VPTAT,
or a lower share of barrier lowering in the cells, before the loop's stability and the
hot start-up are tuned. The design we kept follows in the next notes.

Held drain voltages and a lift
------------------------------

The core in ``circuits/ptat_core.spice`` holds each MS drain with a cascode and stands on
a triode lift, as in the attempt above, with these changes from the attempt's runs:

* MC1 and MS1 are 0.6 times their first width, so IC stays under 0.09 and G1 sits higher
  for the same lift. The lift device is 24u/20u (16.8u/20u in the attempt), about 0.8 Ut
  with the new bias loop.
* The followers are long strong-inversion devices (0.4u/40u for cell 1, 0.4u/20u for
  cells 2 and 3, 0.6u/16u for cell 4), so Z(k) stays above Y(k) at ff and 150 C. With
  0.4u/16u the cascodes of cells 1 and 2 went into triode there, Y fell with Z, and s1
  bowed by 0.5 mV (fast).
* The cascodes of cells 1 to 3 are a sixteenth of their MS, and the B followers of cells 2
  to 4 are 12u/1u, which leaves every MS 5.2 Ut or more.
* Cell 1's cascode gate B1 comes from a PMOS follower of V1 (next note).
* Each cell has a 0.3 pF MIM capacitor from Z(k) to G(k) (the note after next).

Runs at commit 373fcdd, schematic unless noted:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - nonlinearity_c (tempsweep)
     - 0.73
     - 0.62
     - 0.99
   * - nonlinearity_c, extracted core (make core-layout)
     - 0.73
     - 0.62
     - 1.00
   * - slope, mV/K (tempsweep)
     - 1.043
     - 1.016
     - 1.039
   * - min_vds_ut (tempsweep)
     - 5.68
     - 5.41
     - 5.40
   * - max_ic (tempsweep)
     - 0.090
     - 0.087
     - 0.088

At ff, 1.08 V the nonlinearity is 0.76 C, min_vds_ut 5.23 and max_ic 0.086. With the
attempt's bias loop the same core gave 0.16, 0.31 and 0.29 C. The new loop runs about
30 % more current, its current rises 20 % from -40 to 150 C, and the lift and the upper
cells now bow by 0.2 to 0.5 mV each at fast. We have not traced that further.

Cell 1's cascode gate
---------------------

The attempt drove MSC1's gate from cell 2's B2. That works in DC, but a probe of cell 2's
local loop then read a loop gain of -45 at DC (core_cells, typ, -40 C): with cell 2's loop
broken, cell 1's loop closes a positive path through B2, V1 and MC2. A current pulse into
G2 settled back in about 3 us, so the channel itself was stable, but no phase margin can
be read from such a probe. B1 from cell 1's own follower of Z1 (as in cells 2 to 4) let Y1
fall with G1 when hot, and the fast nonlinearity grew to 0.93 to 1.15 C for every follower
size we tried (2u/4u, 1u/4u, 2u/8u and 4u/4u). A PMOS follower of V1 (1.5u/4u in its own
well) holds B1 at V1 plus its VSG, so Y1 - V1 is that VSG less MSC1's VGS, 6 to 7 Ut, and
nothing ties it to G1.

Local loops of the core cells
-----------------------------

Each cell is a loop: Z(k), the follower, G(k), MS(k) and back to Z(k). Without
compensation cell 1 had 23 degrees at -40 C and 29 to 39 degrees at 150 C, and cells 2 to
4 had 39 to 66 degrees (core_cells at typ and fast). Cell 1 has two poles far below its
crossing, at Z1, a node of very high resistance, and at G1, where a follower of one core
unit drives several pF of gate. Capacitance on Z(k) alone (1 to 3 pF) or on G(k) alone
(2 and 5 pF) made the margins worse. A 0.3 pF MIM capacitor from each Z(k) to its G(k)
splits the two poles, as in a Miller amplifier. The worst margin is now 60.5 degrees and
the slowest time constant 0.60 us (core_cells at every corner at -40 and 150 C, at commit
373fcdd).

VPTAT above 0.93 mV/K
---------------------

With the drain voltages held, VPTAT is 1.10 to 1.14 times 0.93 mV/K times T (0.24 V at
-40 C and 0.44 V at 150 C, tempsweep at typ, slow and fast). The benches print figures up
to 1.25 times. The step of a cell is at least Ut ln 9 (one MS unit per MC unit) and
barrier lowering at a held VDS raises it further, so at 8:1 four cells cannot reach
0.93 mV/K with a lift under them. We tried:

* A wider lift device (28u) with cell 1 at half its first width: 1.13 to 1.16 times with
  the attempt's loop, but 1.44 C at ff, 1.08 V (G1 too near VSSA).
* Current sinks on V1 to V3 that take the upper cells' current out of each MC, so each
  cell runs at one MS unit per MC unit (0.79 mV/K on paper). The sinks' reference diode
  runs at a VGS near zero at ff and 150 C and is not saturated there, so the sinks drew
  1.5 to 1.7 times their unit and the stack collapsed above 110 C.

VPTAT's level is listed as open.

Leakage compensation in the held-VDS core
-----------------------------------------

The first cut's dummies put junction on every node in proportion to its current. In a
Vittoz stack that does not cancel. Leakage at V(k) takes current out of MC(k) and lowers
its step, leakage on the MS drain side raises that step but also reaches every MC below,
and the lift loses the current of every leak. On the held-VDS core with the attempt's
loop, dummies on V1 to VPTAT (20 of 12u/2u each) took the fast nonlinearity from 0.44 to
0.70 C and VPTAT at 150 C down by 0.6 mV. Dummies on Y1 (80 of 12u/2u) moved VPTAT at
150 C by -0.05 mV, because the lift lost more than cell 1 gained. Returning the V nodes'
leakage through a PMOS mirror from a matched dummy junction over-compensated by 1.2 to
4 mV at 150 C, because at the nA level the mirror's own off current is larger than the
dummy's junction current. The core is therefore built without compensation devices, and
the uncompensated reference bench went with them. From the V-node dummy run, the core's
own junctions cost about 0.3 mV at ff and 150 C. Listed as open.

Bias loop with a driven gate line
---------------------------------

The notes above on the bias loop describe the first cut's. The attempt's loop (triode
source lifts, cascoded pair drains, 2u/12u unit) had a dead state of its own: with PBIAS
at VDDA the cascode gate VC had no current, so the pair stayed off. After a supply ramp at
typ and -40 C VPTAT sat at 0.38 V against 0.26 V. The kick now pulls PBIAS down into
DRIVE, which lifts every copy and the triode gate together.

The attempt's gate diode MD (0.9u/20u against a 1.1u MR) was only in moderate inversion
at ss and -40 C, and MR was near saturation. The 8x branch then asked for 1.05 to 1.08
times the copy current at half the operating current, so the loop had almost no
restoring force. MD near IC 20 fixes this: the loop alone gives 1.10 to 1.17 from a
thousandth to a half of the operating current (loop_alone at every corner at -40 and
150 C). A narrower MD gives more, but DRIVE then leaves the two-unit copy XPC 0.2 V at
150 C and 1.08 V, and the loop current moved 12 to 24 % over the supply.

With a diode on PBIAS the loop kept a mode of 13 to 22 us after a wake. The gate line
carries about 16 pF of copies, and a 2u/12u diode at 0.5 uA gives only about 4 uS. A
four-unit diode with a 32x pair took this only to 8 to 11 us. So the 8x copy now feeds
node X, which integrates against the 8x current, and a follower drives PBIAS. The slow
mode is then 4.2 to 5.4 us. 0.3 pF on X left 29 degrees at the pair gate and 1.5 pF
slowed the wake, so X has 0.9 pF. D1 has 0.9 pF as the dominant pole of the pair-gate
loop.

The first release reference of the kick was an nMOS copy of MD. The kick current flows
into DRIVE, so it raised its own reference and throttled itself to 0.1 uA, and PBIAS fell
at 6 mV/us. The reference is now two long nMOS against two PMOS copies.

In the channel, MB2 kept only 4.4 to 4.9 Ut of VDS (tempsweep), so the cascode XMK2 went
from 16u/8u to 32u/8u, which gives 5.2 Ut or more.

Line sensitivity of the driven loop
-----------------------------------

The loop multiplies every copy's drain error. Copies at fixed drain voltages moved the
loop current 5 to 20 %, mostly XPA, XPC and the 8x cascode. That cascode ran out of
headroom at 150 C, because the strong-inversion VC diode stays flat while the cascode's
own VGS falls. We made XPB, XPA and XPC series pairs, lengthened the pair to L 4u and
the cascode to 16u/8u, and widened the VC diode to 0.7u/12u. Two units injected into R
then brought the loop to 0.9 to 1.4 % at 27 C (a supply sweep of the bias loop alone).
Once the gate line was driven, the same injection made the pair-gate loop positive at DC:
phase margin fell to 24 to 43 degrees cold, and with 0.2 pF on X the loop ran a limit
cycle after a wake. Without the injection the loop current moves 1.63 to 1.85 % at 27 C.

The channel's line figure is 1.13 C at typ, 3.27 C at slow and 0.73 C at fast (line,
commit 373fcdd), far better than the first cut's 6.18 C but still over 0.5 C. At slow
and 1.08 V the copies into Z3 and Z4 keep only 0.15 to 0.17 V, so they are near triode and
cell 4's current falls 14 %. The 2u/12u unit at about 0.4 uA needs about 0.27 V. A
4u/12u unit in every block gave 0.90, 1.96 and 0.81 C, but moved the loop current 2 %
and raised the nonlinearity to 1.0, 0.54 and 1.32 C, so it was not kept. Listed as open.

Cycle operating point at 150 C
------------------------------

With the driven gate line, the cycle transient's operating point failed every stepping
method at 150 C. ngspice then fell back to a transient operating point that left VPTAT
about 7 mV high and drifting, so the bench refused the run. With ``.option rshunt=1e12``,
as the other channel decks have, it converges.

At 150 C the loop then overshoots after a wake. At typ, MB1's current goes to 0.79 uA at
16 us against 0.48 uA final, PBIAS dips to 0.52 V against 0.64 V, and 24 us after the wake
the current is still 6 % off, so VOUT is 2 mV from final when SAMPLE rises. Wake-up has
no value at 150 C, the sample error is 1.44 C at typ and 0.94 C at fast, and typ gives
one wrong flag (cycle, commit 373fcdd). At -40 C the wake takes 17.6 to 19.6 us. The next
note has the fix.

Wake of the bias loop at 150 C
------------------------------

A wake transient of the channel alone (schematic core, PD high for 4 us, then low; a deck
outside the project's benches, run on copies of the bias block at tt and ff) shows where
the time goes. The kick is off 3 us after the wake. X, discharged in power-down, then has
to climb about 0.8 V while the 8x copy outruns MB2, and until it gets there the gate-line
follower XMN is off, so PBIAS falls past its operating point and MB1 reaches 0.96 uA
against 0.48 uA. The tail after that decays with about 5 us. One extra picofarad on X
moved the ff, 150 C wake from 17.9 to 25.9 us, and the same on DRIVE, PBIAS or D1 moved
it by under 0.5 us, so the integrator on X sets both the overshoot and the tail. Its
positive path (GATE, MB2, X, PBIAS, XPA, D1) must stay slower than the direct path through
MB1 into D1, so the same capacitor sets the pair-gate loop's phase margin when cold.
Four attempts, each with the wake (tt at -40 and 150 C, ff at 150 C) and the phase margin
of core_loop at typ, -40 C:

#. A smaller X capacitor (0.25 to 0.47 pF against 0.9 pF) with two to eight units in the
   follower sink XMNS: wake 8.0 to 20 us where the loop settled, but -7 to 34 degrees
   cold, and at 0.25 pF the loop had not settled 55 us after the wake at -40 C.
#. D1's capacitor scaled down with X's (0.25 to 0.47 pF each): wake 8.8 to 22 us,
   4 to 25 degrees cold.
#. A four-unit sink on the pair-gate follower XMF (two units now): 56 degrees at the old
   X capacitor, wake still 21.9 to 33.1 us, and the loop current 5 % lower.
#. Eight units in XMNS and a four- or eight-fold XMN at 0.52 to 0.9 pF on X: 44 to
   56 degrees cold at typ and 42 to 46 degrees at fast, wake 14.5 to 18.8 us cold and 19.3
   to 24.6 us at 150 C. Eight units cost about 6 uA of active current.

No point met 45 degrees at fast and -40 C together with 20 us at 150 C, so none of them
went into the design as it stood. A stronger XMNS that kept XMN's width raised X by 0.13 V
and the loop current by 13 % at 150 C, because XPB's drain is X.

What went in keeps X's level through power-down instead of rebuilding it. XCX now sits
behind a small PMOS switch XSH that opens while PD is high, a PD pull-down on the pair
gate keeps MB2 from draining X as the wake begins, and the fourth attempt's eight units in
XMNS with a four-fold XMN (0.9 pF kept) slew the gate line. The switch's resistance puts a
zero near the loop's crossover. The cold phase margin is 54.0, 61.8 and 47.5 degrees at
typ, slow and fast (core_loop, -40 C), against 50.8, 53.3 and 48.7 before. The cycle
bench (``signoff sim signoff/therm.toml cycle --corner typ,slow,fast``, extracted core,
the other blocks' schematics) then gives a wake of 4.5
and 17.3 us at typ, 16.4 and 16.9 us at slow and 3.7 and 16.5 us at fast (-40 and 150 C),
a sample error of at most 0.35 C and no wrong flag. The nonlinearity fell to 0.60, 0.62 and
0.65 C, and the active current rose to 21.1 uA at typ.

The price is the first wake after power-on, when XCX is empty: ``first_wake`` gives 16.5 us
at -40 C and 24.1 us at 150 C at typ, about the fourth attempt's figure. In 1 ms of
power-down at ff, 1.32 V and 150 C the held level drifts 22 mV with a 0.15u/0.13u switch
(0.16 V with 1u/1u, whose wake after that sleep took 20.5 us), and the wake after that
sleep took 12.4 us (the wake deck above). An eight-fold XMN keeps X at the first cut's
level and the loop current's line at 1.71 % against 1.89 %, but its wake at ff and 150 C
took 19.5 us, so the four-fold one stays. The loop's slow mode itself is unchanged, about
5 us; the held level only leaves it less to settle. The first wake is listed as open.

A sleep of 1 ms, the sleep at a 1 kHz sampling rate, is longer than either of the cycle
bench's. ``sleep_wake`` gives 11.5 and 26.8 us at typ, 17.6 and 25.6 us at slow and 10.9
and 12.2 us at fast (-40 and 150 C), so it misses at 150 C. The first cut's bias loop took
31.3 us at typ and 150 C (the wake deck above). X keeps its level, but DRIVE and D1 do
not. DRIVE falls by 0.5 V at -40 C and 0.7 V at 150 C in 1 ms, mostly through the gate
leakage of the 480 um^2 lift device on it, and the loop then rebuilds DRIVE at the pace of
its slow mode, because the triode resistors' conductance follows the loop current. Two
further attempts did not help (the wake deck above, 1 ms sleep, typ and slow at 150 C).
Holding DRIVE and VC behind source switches on MD and MVC still lost 0.37 to 0.67 V of
DRIVE to gate leakage and took 25 to 34 us. Holding X itself, with the switch between X
and the cascode's drain, took 32 to 34 us, longer than the charge-shared X of the kept
circuit, because the loop then starts near its operating current while DRIVE is still
low. A wake that needs no rebuild of DRIVE wants less capacitance on it (the lift at a
shorter length) or a DRIVE that comes up ahead of the loop. Listed as open.

No-kick fault in the cycle bench
--------------------------------

With the kick removed, the cycle bench at slow and -40 C used to stop at its DC sweep,
which found the dead loop. With the eight-unit gate-line sink the DC analyses find the
running loop, and the first CI run of the held-level loop failed the fault's check on that
message. The loop still never starts after the wake, so VOUT is dead at the sample, the
sample error is 63 C and the wake-up row has no value. The fault then expected the function
row's miss.

Since the buffer's tail and second stage take PBIAS through a low-pass, the DC sweep finds
the dead loop again (VPTAT 0.11 V at slow and -40 C), so the CI run at commit f08c1a6
failed the fault's check once more. Both ways the channel never wakes without the kick. The
fault now expects the bench's own refusal of a dead core, which names no operating point.

Slope spread by device group
----------------------------

``tools/mismatch_groups.py`` runs tempsweep over 30 mismatch samples with one device
group's mismatch switched off (mm_ok = 0) at a time. ngspice draws no random number for a
device with mm_ok = 0, so every device after the group gets other draws than in the full
run, and the rows are separate sets of samples. Only large differences count. Sigma of
each figure at typ (commit 373fcdd plus the script's note):

.. list-table::
   :header-rows: 1

   * - Group off
     - rise_mv
     - fall_mv
     - slope, mV/K
   * - none
     - 0.270
     - 0.191
     - 0.00254
   * - core pairs MC, MS
     - 0.250
     - 0.534
     - 0.00256
   * - core cascodes
     - 0.244
     - 0.157
     - 0.00220
   * - core followers
     - 0.248
     - 0.195
     - 0.00248
   * - core sinks
     - 0.241
     - 0.150
     - 0.00221
   * - core PMOS copies
     - 0.267
     - 0.190
     - 0.00252
   * - core lift
     - 0.257
     - 0.183
     - 0.00245
   * - bias loop
     - 0.057
     - 0.079
     - 0.00071

The bias loop sets most of the spread at typ: it feeds the lift through DRIVE and the
follower currents that set every MS drain. At slow every group takes off a similar part
(rise 0.177 mV with none off, 0.088 to 0.121 mV with one group off) except the PMOS copies,
which change nothing. The first cut's 1.7 % slope spread is now 0.24 % at typ, 0.19 % at
slow and 0.20 % at fast, and the rise and fall spreads are 0.18 to 0.27 mV against
0.67 mV (tempsweep, 30 samples).

Range crossings
---------------

We ran every channel bench at twelve crossings of the ranges (``make crossings``, tables
in ``doc/crossings.rst``, commit d2d719f). The core holds everywhere: the nonlinearity is
0.31 to 0.87 C, and only the stretch row misses, at sf and 1.32 V. Every loop keeps its
margin and start-up stays under 12 us. Line misses at every crossing (0.52 to 7.61 C, the
loop current moving 1.84 to 4.86 %), worst at sf and fs at 1.08 V. With the held X level
the cycle bench's wake is 18.3 us or less, except at sf, 1.32 V and 150 C, where VOUT is
not within 0.5 C before SAMPLE and the wake has no value, although the sample error is
0.45 C. The first wake after power-on misses at five of the six hot crossings
(20.2 to 26.0 us).

The tempsweep runs print a summary of their 30 samples, which ``tools/crossings.py`` took
for an unknown line, so the first tables of this run and of the run at commit 373fcdd
called every tempsweep run a failure. The collector now leaves the summary to the sample
rows that judge it.

Buffer offset drift over mismatch
---------------------------------

Without mismatch the buffer's offset (VOUT - VPTAT into the ADC load with the sample switch
on) was -10.1, -8.7 and -10.5 uV at 25 C at typ, slow and fast, and it drifted by 37.6,
3.3 and 140.7 uV from -40 to 150 C. Over 30 mismatch samples the offset at 25 C had a
sigma of 1.7 mV, which the one-point trim removes, but the drift stays after the trim. Its
worst sample was 0.84 mV at typ, 0.82 mV at slow and 0.73 mV at fast, against the 0.2 C,
about 0.16 mV, that the error budget gives the buffer.

The drift came from the first-stage mirror. With the mismatch of its two 0.5u/5u devices
switched off, the worst of 30 samples at typ fell from 0.84 to 0.13 mV, while switching off
the pair, the cascodes, the second stage or the tail changed little (buffer_offset over 30
samples with mm_ok = 0 on one group at a time). The kit's width spread of a few nm does
not shrink with area, so a 0.5 um wide device carries about 0.8 % of current-factor
mismatch from it alone. That and the threshold mismatch reach the input through a
weak-inversion pair, so they scale with Ut and the trim at 25 C leaves them in.

Each side of the mirror is now a stack of four 2u/5u devices of four fingers. Every finger
is still the drive's 0.5u/5u unit, so FIRST keeps matching MIRROR, and the 16 draws average
out. The drive got a self-cascode to hold it near the stack's VDS, XMhold_out returns to
PDB, because at VGS 0 it drew 32 nA from OUT at ff and 150 C, and XRzero grew to about
150 kohm to win back the phase of the stack's gates. The worst drift of 30 samples is now
0.14 mV at typ, 0.12 mV at slow and 0.17 mV at fast, the mean 0.06 to 0.08 mV, and the
offset at 25 C has a sigma of 0.92 mV (``signoff sim signoff/therm.toml buffer_offset
--samples 30`` at each corner). The worst of 30 is a noisy figure. A linear model built
from each device's offset curve puts its typical value at 0.18 mV at typ and 0.23 mV at
fast, so the fixed seeds fall on the lucky side.

Without mismatch the offset at 25 C is now 3.1, 8.4 and -7.7 uV and its drift 15.6, 8.6
and 61.9 uV at typ, slow and fast. At ff and 150 C the upper device of the self-cascoded
mirror keeps only about 1.3 Ut of VDS, so the first stage's gain falls to a few tens. A
cascode with a gate bias of its own is the next step. About 12 nA of the fast drift at
150 C is the leakage of the ADC load's 2u/0.13u reset switch, which the buffer supplies.
Open and pending at fast.

The buffer_loop bench mirrored its bias from a 2u/4u diode at 0.5 uA, left from before
the loop's unit became 2u/12u, so it ran the buffer at about a third of its current in the
channel. Its diode is now the 2u/12u unit, and the phase margin is 66.6 to 76.8 degrees
(buffer_loop at every corner at -40 and 150 C).

The noise work raised the tail to 2.5 uA and made each mirror device ten fingers of the
same unit, so each side now averages 40 draws. The worst drift of 30 samples is 0.108 mV at
typ and 0.095 mV at slow. At fast it is 0.353 mV, from one sample whose forward sweep starts
on another operating point at -40 C, and 0.154 mV without that sample (``buffer_offset
--samples 30`` at commit 8276b86, see Sampled noise). Without mismatch the drift is now
15.4, 13.6 and 63.6 uV at typ, slow and fast.

Sampled noise
-------------

ngspice's devices are silent in transient and it has no periodic noise analysis, so the
noise bench estimates the sampled noise from .noise. It runs the awake channel into the
ADC load with the sample switch on and integrates the density on the sample capacitor from
1 kHz to 10 GHz. We start at the sampling rate because slower noise shifts successive
samples alike and reads as a slow wander, and from 1 Hz to 1 kHz it adds only 24 uV at typ
and 27 C. The upper end lies two decades past the load's corner near 80 MHz. The held
sample is the capacitor's voltage, and the load's resistor and switch give it their own
kT/C through the passive RC, so nothing is added. The post converts to C with the slope
that the bench fits from its own DC sweep. A kit rppd resistor alone in the same deck gives
1.00 times 4kTR at 1 MHz at every corner, so the kit's OSDI resistor model carries its
thermal noise.

The bench also prints VOUT's noise with kT/C of the sample capacitor added
(``noise_vout_c``), for comparison only. That figure counts the load twice, because above
the buffer's bandwidth VOUT carries the load's own resistor and switch noise and the
induced gate noise of the input pair, which the capacitor never holds. In the first cut the
band above 80 MHz gave 266 uV of VOUT's 341 uV at typ and 150 C, and the capacitor saw only
24 uV of it.

ngspice's summary gives each OSDI device a total that is larger than the whole output
noise, while the device's named parts add up to the total. The shares below sum the parts.
ngspice also refuses .noise under KLU, so the deck keeps the default solver.

Where the first cut's noise came from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut's buffer had a 1 uA tail, a 1.35 pF Miller capacitor with a 150 kohm zero
resistor and its tail and second stage straight on PBIAS. On the capacitor it gave 0.159
and 0.199 C at typ, 0.155 and 0.190 C at slow and 0.167 and 0.210 C at fast (-40 and
150 C, noise at each corner, commit 370b88b, extracted core). A run of the same deck
with a summary of each device (typ, 150 C) puts 172 uV of the 207 uV in the buffer, 101 uV
in the core, 49 uV in the bias loop and 18 uV in the load's own devices. In the buffer
XRzero, XMinn, XMinp and XMsource give 67 to 79 uV each. The density is 130 to 150
nV/sqrt(Hz) from 100 kHz to 1 MHz and falls past the buffer's closed-loop bandwidth of
about 2 MHz.

The shares behave differently when the buffer changes, and we split them by band
(1 kHz to 300 kHz and 300 kHz to 10 GHz) on a copy of the deck:

* The input pair, the mirror and XRzero go roughly as kT over the Miller capacitor.
* XMsource and XMdrive put their current noise into OUT, whose impedance above the loop's
  bandwidth is about 1/gm of the drive. Their share is set by the capacitance at OUT and
  by gm of XMsource over gm of the drive, and a larger Miller capacitor does not lower it.
  This is also where the sample capacitor's own kT/C comes from, 54 uV at 150 C.
* The bias loop's noise on PBIAS (about 1 uV/sqrt(Hz) at 1 kHz and 0.2 uV/sqrt(Hz) at
  100 kHz) reaches OUT through XMsource, and the slower the loop, the less of it the loop
  removes. With a 5.4 pF Miller capacitor and PBIAS replaced by a noiseless copy in the buffer
  alone, the bias loop's share at typ and 150 C fell from 62 to 35 uV, and what was left
  came through the core.
* The core's share is its noise up to the buffer's bandwidth.

Slowing the buffer is limited by the sample itself. The sample capacitor is emptied before
each conversion, so closing the switch pulls OUT down by about 0.4 V, and the buffer must
slew back and settle within the 4 us sample. The slew rate is the tail current over the
Miller capacitor, so a larger capacitor needs a larger tail, and the unity-gain frequency
must stay near 0.3 MHz or more at ss and 150 C. The first cut's 1 uA tail on a 5.4 pF
capacitor left the buffer about 0.4 C off at the end of the sample at typ and 150 C.

Attempt 1: larger Miller capacitor, output capacitor and a bias filter (not kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit ef252af made these changes:

* XCmiller went from 1.35 to 5.4 pF (60 um square, 3600 um^2) and XRzero from 150 to
  75 kohm, which keeps the zero where it was.
* The tail went from two to five units (2.5 uA). The mirror and its cascodes went 2.5 times
  wider in fingers of the same unit, so FIRST still matches MIRROR without mismatch.
* A 2 pF MIM capacitor at OUT (1332 um^2) spreads the second stage's noise over twice the
  capacitance and halves the kick of the empty sample capacitor.
* The tail and XMsource take PBIAS through about 310 kohm of rppd and a 20u/20u PMOS gate
  capacitor to VDDA, a low-pass of about 2 us.

The sampled noise fell to 0.097 and 0.130 C at typ, 0.093 and 0.118 C at slow and 0.102 and
0.140 C at fast (-40 and 150 C). The buffer's phase margin was 67.6 degrees or more
(buffer_loop at every corner), and the cycle at typ woke in 8.9 and 14.1 us with a sample
error of 0.13 and 0.23 C, 22.39 uA active and 0.456 uA asleep at 150 C.

The buffer offset drift got worse. Without mismatch it was 46.7 uV from -40 to 150 C at
slow, against 8.6 uV before, and the worst of 30 mismatch samples was 0.174 mV at slow and
0.188 mV at fast (buffer_offset with 30 samples). At 1.25 uA a side the pair's VSG lifts
TAIL to 0.864 V at ss, 1.08 V and 150 C, which leaves the tail 0.216 V of VSD, against
0.267 V in the first cut. The tail is then at the edge of saturation, so the pair's
common-mode rejection falls as VPTAT rises toward the hot end.

Attempt 2: a wider pair and a larger Miller capacitor (kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input pair went back to 16u/3u (four fingers), which lowers its VSG and gives the tail
its headroom again. Its larger gm let the Miller capacitor grow to 7.8 pF (72 um square,
5184 um^2) with XRzero at 62 kohm, while the sample kick still settles at ss and 150 C. The
rest is as in attempt 1. The buffer's capacitors now take 6516 um^2 of MIM, against 900
um^2 before. Runs at commit 8276b86, extracted core, each at -40 and 150 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - noise_c, C rms
     - Capacitor, uV
     - Slope, mV/K
   * - typ
     - 0.088 and 0.121
     - 92 and 126
     - 1.042
   * - slow
     - 0.084 and 0.109
     - 86 and 110
     - 1.016
   * - fast
     - 0.093 and 0.131
     - 96 and 136
     - 1.034

Every point at -40 C is now met, and every point at 150 C still misses. The other rows at
the same commit:

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
   * - Buffer phase margin, -40 and 150 C (buffer_loop)
     - 97.2 and 72.3 deg
     - 99.4 and 78.1 deg
     - 92.4 and 66.0 deg
   * - Wake-up, -40 and 150 C (cycle)
     - 9.4 and 12.6 us
     - 10.7 and 10.4 us
     - 8.2 and 15.4 us
   * - Sample error, -40 and 150 C (cycle)
     - 0.12 and 0.18 C
     - 0.06 and 0.09 C
     - 0.17 and 0.03 C
   * - Active current at 27 C (cycle)
     - 22.39 uA
     -
     -
   * - Power-down current at 150 C (cycle)
     - 0.473 uA
     - 0.427 uA
     - 0.551 uA
   * - Buffer offset drift without mismatch, -40 to 150 C (buffer_offset)
     - 15.4 uV
     - 13.6 uV
     - 63.6 uV
   * - Worst drift of 30 mismatch samples (buffer_offset, 30 samples)
     - 0.108 mV
     - 0.095 mV
     - 0.353 mV, 0.154 mV without sample 3
   * - Nonlinearity (tempsweep)
     - 0.60 C
     - 0.62 C
     - 0.65 C

The active current rises 1.3 uA with the tail. The rows still pending moved little. The
first wake at 150 C takes 24.5, 14.3 and 23.7 us at typ, slow and fast (24.1, 13.7 and
23.4 us before, first_wake), and the wake after 1 ms of sleep at 150 C takes 25.9, 24.6
and 6.5 us (sleep_wake). The core loop (49.1 degrees or more), the core cells and the
start-up stay met at every corner (core_loop, core_cells, startup).

On the capacitor (126 uV at typ and 150 C, copy of the deck) the buffer now gives 86 uV,
the core 68 uV, the bias loop 47 uV and the load's own devices 40 uV. In the buffer XRzero
and XMsource give 41 uV each, and XMinn, XMinp and XMdrive 32 to 33 uV.

Sample 3 at fast gives the worst drift of 0.353 mV only through its first point. The
forward sweep starts at -40 C on an operating point whose offset is 0.35 mV below that of
-35 C, while the same sample swept from 150 C down to -40 C gives a smooth curve and a
drift of 0.12 mV. The next worst sample drifts 0.154 mV.

Other changes tried on a copy of the noise deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These ran at typ and 150 C unless a line says otherwise, each with the 2 pF capacitor at
OUT and the bias filter of attempt 1, a transient of one wake and one sample beside it and
the buffer_loop deck for the phase margin. None went into the design.

* XRzero at 37.5 kohm on 5.4 pF with a 2 uA tail. The phase margin fell to 53 degrees, the
  noise rose with the peaking, and the buffer was 1.0 C off at the end of the sample.
* 4 pF at OUT in place of 2 pF, with a 9.6 pF Miller capacitor and a 3 uA tail. The noise
  was 125 uV, but the phase margin fell to 57 degrees and the buffer was 1.1 C off at the
  end of the sample.
* A 9.6 pF Miller capacitor with a 2 uA tail. The noise was 105 uV at slow and 118 uV at
  typ, but the sample kick was 2.0 C off at the end of the sample at ss and 150 C.
* The Miller capacitor on the mirror's cascode node (MID_OUT) without a zero resistor.
  XMsource and XMdrive dropped out of the top shares, but the pair's share rose with the
  wider bandwidth, and the kick settled with a slow tail (1.4 C off at the end of the sample
  with 9.6 pF).
* A first-order RC between the core and the buffer (160 kohm and 9.6 pF). The core's share
  fell from 69 to 22 uV and the total to 110 uV. But the core must charge the filter
  capacitor at every wake, so VPTAT was still 1.3 C low at the sample. A capacitor small
  enough for the core brings its own kT/C into the band, 54 uV for 2 pF at 150 C.
* Without the bias filter the noise was 5 uV higher at typ and 9 uV higher at fast.

What is left at 150 C is the core up to the buffer's bandwidth, the second stage and the
load's own kT/C, and the buffer can't be made slower without losing the sample kick. The
next step is a filter between the core and the buffer whose capacitor is charged from the
buffer's output while the channel wakes, which needs a wake phase from the controller.
Listed as open.

Wide-line spacing in the kit's DRC deck
---------------------------------------

The kit's KLayout deck reported no M1.e, Mn.e, Mn.f or TM2.bR error between parallel
wide lines on our own test cases. These cases are 0.20 um of Metal1, 0.5 um between 12 um
Metal3 lines and 4 um of TopMetal2, where `tools/kit_rules.py` finds one error each. The
deck checks the metal against its own wide part with shielding on, so the edges of the
wide lines shield every gap. The same check run transparent gave 2 errors. Its LU.b
check also flags only N+ areas that lie wholly beyond 20 um of a tie, so an N+ strip
that reaches 29 um passes it. `make kit-rules` therefore runs beside the kit's deck on
every drawn block.

Core layout
-----------

Magic's IHP generator names a cell by a hash that keeps only its last parameters, so a
2u/2u sink and a 6u/2u two-finger dummy got the same name and were drawn into one cell.
The layout script now names each generator cell by its model, W, L and finger count.

With gate vias and full-height source and drain vias, the generator leaves 0.15 um of
Metal2 between them (M2.b). We draw the drain and source vias on the bottom fifth of each
strip and our own gate via above the poly contact. Under 0.5 um of finger width the
generator also puts the gate contact's Metal1 too near the strips (M1.b), so those
devices get a larger gate-to-contact distance.

The edge dummies of the pair rows sit on their own diffusion, tied to VSSA. A dummy
finger on the end strip would add junction to a core node, or a leaking off channel.

Magic still puts one lump of diffusion on a single device, now a VSSA edge dummy (as =
1043 um^2 on a device whose every terminal is VSSA), where it does nothing. The other nets
carry 817 um^2 of n+ junction in the extracted netlist, against 949 um^2 of n+ source and
drain drawn in all (make core-layout on the held-VDS core).

A row with an odd number of MC fingers can't be one diffusion that reads the same from
both ends, because only an MC finger can follow a V(k-1) strip. The odd MC finger of cell 2
therefore stands alone in the middle of its row, between two mirrored pieces.

The generator gives a guarded device a FIXED_BBOX on the ring's centre line, and getcell
puts that corner on the box, not the well's. XMPB1 landed 0.46 um off and its stubs missed
its strips. LVS left B1 and V1 unmatched, and DRC gave NW.d, M1.b and M2.d errors. The
script now moves each instance after getcell so that its whole outline lands where the row
expects it. The Metal1 bridge from XMPB1's source strip to its ring first sat at mid height
and left a 0.15 um notch against the strip's via pad (M1.b). It now covers the strip from
the bottom of its Metal1 up to the middle of the diffusion. At the generator's own spacing
the ring's Metal1 would be 0.14 um from our gate via pad, so guarded devices get
set_y_to_guard 0.7 um.

Tcl's expr kept 42u as the integer 42, so 42/28 gave 1 um fingers for XMSC1 (LVS: W=28
against 42). The unit factors are now floating point.

Each MIM capacitor's top plate is brought down outside its bottom plate. A TopMetal1 tab
leads to TopVia1 on a Metal5 island 1.4 um from the bottom plate, then through Via4 and
Metal4 to its own Metal3 track. The kit's deck accepts the tab crossing the MIM edge.

The channel under the first PMOS row used to hold only the gap between the wells. The
tops of the 12u/1u followers in the last NMOS row were then 21.8 um from the nearest
substrate tie, which our LU.b check flags and the kit's deck passes. That channel now
ties the substrate to VSSA below the gap as well, at the cost of one 0.8 um track
(49,142 um^2 in all).

Controller flow
---------------

The stock final report of OpenROAD-flow-scripts gives only the worst setup slack over
all corners (6_finish.rpt), and the hold slack only in its metrics, so neither corner
can be read from it alone. A hook after the final report (``flow/corner_slack.tcl``)
writes the worst setup and hold slack at slow and at fast on the extracted parasitics,
and the controller_flow bench reads that report. The worst setup slack is 9.0423 ns at
slow (9.6027 ns at fast), and the worst hold slack 0.1217 ns at fast (0.2127 ns at slow)
(controller_flow, with the clock gate).

OT_RAW first had only its 10 ns bound (set_max_delay). check_setup then reported an input
without a delay and the synchroniser's first flip-flop as an unconstrained endpoint
(OpenSTA on the build's Yosys netlist). The SDC now gives OT_RAW an input delay of 0 as
well, keeps the bound with -ignore_clock_latency and removes only its hold check. That
bound sets the setup figure, and the clocked paths keep about 600 ns.

On the cells' track grid (0.48 by 0.42 um) the detailed router took five iterations and
30 s to clear two Metal3 spacing violations. The platform's own tracks took four
iterations and 13 s, both to zero violations and with slacks within 0.02 ns. The flow
keeps the cells' grid, on which larger blocks routed in a third of the time (signoff's
closing notes, ihp-sg13g2).

The platform lists the kit clock gate sg13g2_lgcp_1 among its don't-use cells. That only
keeps Yosys and the resizer from choosing it, and the instance in the RTL passes the
whole flow. The figures above are with the gate in place, and the router ends with no
violation (``signoff sim signoff/therm.toml controller_flow``, 55 s).

Model
-----

``model/therm_model.py`` writes VPTAT as the sum of the four cells' steps,
S(T) = sum of Ut ln(1 + 8 m(k, T)), times a gain plus an offset. The cell ratios m(k, T)
come from the bias loop's unit current over temperature (``benches/model_mirror.spice``)
and the cells' unit counts (8, 4, 2 and 1), less the junction leakage of each V and Y
node. That leakage is the per-um drain leakage of one off 3.6 um finger at 0.2 V
(``benches/model_leakage.spice``) times the widths on the node, read from the core's
schematic. Gain and offset come from the channel's VOUT at -12 and 122 C
(``benches/model_points.spice``), and the noise from the noise bench's own .noise run on the
sample capacitor. Every run is made by the model's command at the run's corner, the
nominal ones with mm_ok = 0 on every kit device. The model never sees the transistor
sweep it is compared with (``benches/model_sweep.spice``).

A mismatch sample repeats the -12 and 122 C points on its own netlist, is trimmed at 25 C
and converted with the nominal slope, and adds two draws of the noise, one at 25 C and one
at the error temperature. The noise is that of the run's own temperature (27 C at typ,
-40 C at slow and 150 C at fast), because signoff gives each run one temperature. The
errors are printed signed, so the 3-sigma statistic sees both signs.

The model misses its agreement of 0.3 C at typ. Four ways were tried, each on the same
transistor sweep (typ, extracted core):

.. list-table::
   :header-rows: 1

   * - Model
     - agreement_c, C
   * - Ut ln 9 per cell, straight line through -12 and 122 C
     - 0.525 (on VPTAT)
   * - m(T) from the unit current and leakage, as built
     - 0.574
   * - m(T) with each cell's pair ratio from grounded-source runs of its own devices
     - 0.68
   * - S(T) from the bias loop's shapes (R minus A, A, the lift)
     - 2.95 to 4.08

The cells' ratios from their own MC and MS currents in the core are flat within 0.15 %
over temperature, so the model's S(T) is nearly a straight line in T, bent only by the
leakage at the hot end. The transistor curve is not: its own nonlinearity is 0.60 C at
typ (tempsweep). Each cell's step in the core is 1.12 to 1.16 times Ut ln(1 + 8 m), and
the excess comes from barrier lowering at the held VDS and from the lift, whose drop bows
by about 150 uV over temperature. None of the block runs gives that excess alone, and a
model that took it from the channel's sweep would be fitted to the curve it is compared
with, so the row stays open. The CI run at commit 40ea544, after the buffer's noise
changes, gives 0.575 C.

Because agreement_c already misses, a fault can't show through it. The model's fault
(``tests/faults/bias_pair_small.patch``) draws the bias loop's 1x pair device at a tenth
of its width and length, which leaves its W/L but raises the loop current about fourfold
and its threshold mismatch about tenfold. Over 30 samples at typ the trimmed error at
150 C then spreads to 1.37 C sigma (4.1 C at 3 sigma), and trim_error_150 misses.
The fault first ran as the model's own command at typ, which also judges the agreement
row, so the clean run failed as well and the CI run at commit f08c1a6 refused the fault.
Naming the locked trim_error_150 row ran the model at all three corners with and without
the patch, 186 runs that took over half an hour. The fault now names an own row,
trim_error_150_typ, the same figure and limit at typ alone.
