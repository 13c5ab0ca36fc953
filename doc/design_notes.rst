Design notes
============

These notes keep each design failure we met while making the first cut of the
channel, with its cause and the fix. Figures come from schematic runs of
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
(4.63 C at typ), so junction leakage is not the cause there. This is open and listed as pending.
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
that is not referred to VSSA, or a bottom cell lifted off VSSA. Open and pending.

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

None of them went into the design. The kick release is listed as pending.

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
drain voltage of that device is the main path. The row stays pending with its best
figure of the kept design, 6.18 C.

Slow wake at ss and 150 C
-------------------------

At ss, 1.08 V and 150 C the whole bias loop creeps after a wake: PBIAS falls from 646 to
624 mV and DRIVE rises from 481 to 519 mV between 5 and 60 us, with a time constant of
about 10 us, and VPTAT follows it from 416 to 421 mV. VOUT is still 0.43 mV (about 0.5 C)
from its DC value when SAMPLE rises, so the wake row has no value there. The loop's
current is only loosely defined (see the line sensitivity above), so its slow mode has
little restoring force. Open and pending.

Power-down leakage
------------------

At ff, 1.32 V and 150 C one off lv nMOS of 10/1 um leaks 1.28 uA across the supply, two
in series still 0.42 uA, and the same pMOS 21.5 nA (Device data, Power-down leakage at the hot corner). So every
power-down path ends in an off PMOS, and the channel sleeps at 0.185 uA there (cycle,
fast at 150 C).

Buffer
------

The mirror of the first stage is self-cascoded, so the lower device sits at a few Ut of
VDS and the first-stage output matches the mirror. The power-down clamp on the first
stage returns to PDB rather than VSSA, so in normal operation it sits at negative VGS
and leaks only pA. The compensation zero is a 100 kohm rppd resistor, above 1/gm of
the second stage at every corner, so the zero stays in the left half plane. The input pair has its well on VDDA, and its width was halved to
keep the well junctions inside the power-down budget.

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
hot start-up are tuned. The circuits in `circuits/` are still the first cut's.

Buffer offset drift over mismatch
---------------------------------

The buffer's offset (VOUT - VPTAT into the ADC load with the sample switch on) is under
10 uV at every corner without mismatch, and it drifts by under 40 uV from -40 to 150 C
(buffer_offset at typ, slow and fast). Over 30 mismatch samples at typ the offset at 25 C
has a sigma of 2.19 mV, which the one-point trim removes. The drift does not go away
with the trim. Its mean is 0.33 mV and the worst sample gives 0.94 mV at typ, 0.83 mV at
slow and 1.00 mV at fast. The error budget gives the buffer 0.2 C, about 0.16 mV. A
sample's drift goes partly with its offset at 25 C (correlation -0.6 to -0.75), so the
input pair's mismatch is the first place to look. Open and pending.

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

Magic puts one lump of each compensated node's diffusion on one of its dummies, so the
extracted netlist holds 2981 um^2 of n+ junction against 1505 um^2 drawn. At today's
currents this moves the fast nonlinearity from 33.94 to 33.97 C (core_alone_tempsweep,
extracted). Open and pending.
