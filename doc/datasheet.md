# scion-therm datasheet

scion-therm is a duty-cycled junction-temperature sensor channel for a motor-control chip
on IHP SG13G2. A resistorless MOS PTAT core of four stacked weak-inversion pairs at 8:1
gives VPTAT, about 1.04 mV/K. A PMOS-input two-stage Miller OTA at unity gain drives
VPTAT onto the chip ADC's sample capacitor, and a comparator whose trip points sit about
1 mV either side of VTH, a threshold from outside, raises an over-temperature flag. A small
controller on VDDD wakes the channel on START, waits SETTLE clock cycles, strobes the
ADC with SAMPLE for four cycles, latches the flag with READY and puts the channel back to
sleep. Between conversions only one flip-flop of the controller is clocked and the
analog blocks draw leakage alone.

Every device is an sg13_lv device. The PTAT core is drawn in Magic and simulated from
its extraction (capacitance only). The bias loop, start-up, buffer and comparator are
schematics with estimated wire loads, and the controller is synthesised onto the kit's
standard cells.

## Pinout

| Port | Direction | Supply | Level | Function |
|---|---|---|---|---|
| VDDA | supply | | 1.08 to 1.32 V | analog supply |
| VSSA | supply | | 0 V | analog ground and substrate |
| VDDD | supply | | 1.08 to 1.32 V | controller supply, the same rail as VDDA |
| CLK | input | VDDD | CMOS | controller clock, 1 MHz |
| RST_N | input | VDDD | CMOS, active low | asynchronous reset to sleep |
| START | input | VDDD | CMOS, active high | starts one conversion, seen on a rising CLK edge |
| SETTLE[6:0] | input | VDDD | CMOS | settling time in clock cycles, 0 gives one cycle |
| VTH | input | VDDA | VPTAT's range, 0.24 to 0.44 V | flag threshold, compared with VPTAT |
| VOUT | output | VDDA | VPTAT | buffered VPTAT into the ADC load (1 kohm, 2 pF) |
| VPTAT | output | VDDA | 0.24 V at -40 C to 0.44 V at 150 C | core output, high impedance, for test only |
| SAMPLE | output | VDDD | CMOS | ADC sample strobe, four clock cycles |
| READY | output | VDDD | CMOS | one clock cycle when OT_FLAG has been updated |
| OT_FLAG | output | VDDD | CMOS | over-temperature flag, VPTAT above VTH at the last sample |

PD, OT_RAW and FLAG run between the controller and the analog channel and are not pins
of the IP. PD high is power-down. FLAG is OT_FLAG fed back to the comparator to set the
side of its hysteresis.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 150 | C |
| CLK frequency | | 1 | | MHz |
| Conversion rate | | 1 | | kHz |
| ADC load on VOUT | | 1 kohm, switch, 2 pF | | |
| SETTLE at 1 MHz | 16 | 20 | 127 | cycles |

VDDD must be the same supply as VDDA, because PD reaches PMOS gates on VDDA without a
level shifter. With VDDD at 1.08 V under VDDA at 1.32 V the power-down current fails its
1 uA row at ff and 150 C.

SETTLE = 16 covers the wake-up only after short sleeps (under 15 us in the cycle bench),
and the benches use 20. After power-on, and after a long sleep such as the 975 us of a
1 kHz rate, the wake at 150 C fails the 20 us row (first_wake and sleep_wake below, open in
signoff/pending), and no SETTLE is yet shown to cover it at every corner.

The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V,
150 C), each also run at -40 and 150 C where a figure asks for both ends.

## One conversion

START is seen on a rising CLK edge (n below), which opens the controller's clock gate. PD
falls on the next edge and the channel wakes. SETTLE cycles (S) later SAMPLE rises for
four cycles, during which the ADC samples VOUT. On the edge that ends SAMPLE, OT_FLAG
takes the synchronised comparator output and READY rises for one cycle. On the edge after
that PD rises and the clock gate closes. With SETTLE = 20 the channel is awake for
25 cycles (ctrl_gates at typ).

```
edge         n     n+1           n+1+S     n+5+S n+6+S
START    __/‾‾‾‾\______________________________________
PD       ‾‾‾‾‾‾‾‾‾‾\_____________________________/‾‾‾‾‾
SAMPLE   ________________________/‾‾‾‾‾‾‾‾‾\___________
READY    __________________________________/‾‾‾‾‾\_____
OT_FLAG  ==================================X===========
```

## Results

The figures below are from `signoff run signoff/therm.toml` at commit 40ea544 (the CI
run), at typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 150 C).
"Extracted core" means the drawn core's extraction (capacitance only) with the other
blocks' schematics and their estimated wire loads. "Model" means `model/therm_model.py`
fed by block runs at the same corner. Rows marked missed are not met, and stand with
their reason in `signoff/pending`.

| Figure | Limit | typ | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| Slope | about 0.93 mV/K | 1.042 | 1.016 | 1.034 mV/K | extracted core | tempsweep |
| Nonlinearity, -40 to 150 C | 1.5 C (stretch 0.75 C) | 0.60 | 0.62 | 0.65 C | extracted core | tempsweep |
| Trimmed error, 3 sigma of 30 samples, worst of -40, 0, 60, 100, 150 C | 3 C | 0.96 | 0.72 | 0.89 C | model | model |
| Model against transistors, -40 to 150 C | 0.3 C | 0.575 C, missed | | | model against extracted core | model |
| Line sensitivity, 1.08 to 1.32 V at 27 C | 0.5 C | 1.19, missed | 3.35, missed | 0.82 C, missed | extracted core | line |
| Wake-up after sleeps under 15 us, at -40 and 150 C | 20 us | 9.4, 12.6 | 10.7, 10.4 | 8.2, 15.4 us | extracted core | cycle |
| First wake after power-on at -40 and 150 C | 20 us | 16.5, 24.5 (missed) | 10.2, 14.3 | 16.1, 23.7 us (missed) | extracted core | first_wake |
| Wake after 1 ms of power-down at -40 and 150 C | 20 us | 10.7, 25.9 (missed) | 17.3, 24.6 (missed) | 11.2, 6.5 us | extracted core | sleep_wake |
| Sample error after sleeps under 15 us, at -40 and 150 C | 0.5 C | 0.12, 0.18 | 0.06, 0.09 | 0.17, 0.03 C | extracted core | cycle |
| Active current, analog | 25 uA | 22.4 uA | | | extracted core | cycle |
| Power-down current, analog, 150 C | 1 uA | 0.47 | 0.43 | 0.55 uA | extracted core | cycle |
| Average current at 1 kHz, both supplies | 2 uA, stretch | 0.76 | 0.52 | 5.37 uA, missed | model | model |
| Sampled noise at -40 and 150 C, estimate | 0.1 C rms | 0.088, 0.121 (missed) | 0.084, 0.109 (missed) | 0.093, 0.131 C (missed) | extracted core, .noise | noise |
| Buffer phase margin | 45 deg | 97.2, 72.3 | 99.4, 78.1 | 92.4, 66.0 deg | schematic | buffer_loop |
| Core loop phase margin | 45 deg | 55.6, 119.5 | 63.4, 98.9 | 49.1, 123.4 deg | extracted core | core_loop |
| Start-up after a 100 us supply ramp, PD low | 20 us | 7.9, 11.5 | 5.2, 2.9 | 6.8, 10.3 us | extracted core | startup |
| Wrong flag decisions | 0 | 0 | 0 | 0 | extracted core | cycle, hysteresis |
| Controller setup and hold slack, 5 % derate | 0 ns | 9.0423 and 0.1217 ns at the kit's slow and fast Liberty corners | | | routed controller | controller_flow |
| Controller routing violations | 0 | 0 | | | routed controller | controller_flow |
| PTAT core area | | 49,142 um^2 | | | layout | make core-layout |

The controller's VDDD current, which the average current includes, is 0.043, 0.025 and
4.23 uA in sleep and 0.45, 0.37 and 4.85 uA while PD is low at typ, slow and fast
(ctrl_gates on transistors, in the model's run). At ff, 1.32 V and 150 C the cells' leakage
sets it, and it alone misses the average-current stretch row.

The model's noise term is the sampled noise at each corner's own temperature, 0.100, 0.084
and 0.131 C rms at typ, slow and fast.

## Area

The drawn PTAT core measures 49,142 um^2, the bounding box of `layout/ptat_core.tcl`'s
layout (`make core-layout`). The other blocks are schematics and not drawn yet, so the
channel's area is not known. Their largest parts are the buffer's MIM capacitors, 6,516
um^2 (the 7.8 pF Miller capacitor and 2 pF at OUT), and the bias loop's 0.9 pF capacitor,
625 um^2.

![The drawn PTAT core](figures/ptat_core_layout.png)

## Leakage compensation

The held-VDS core has no leakage-compensation devices, and the uncompensated reference
bench went with them, so this datasheet has no compensation gain to report. Dummies on the
cells' V nodes raised the nonlinearity at fast from 0.44 to 0.70 C, and returning the
V nodes' leakage through a PMOS mirror was swamped by the mirror's own off current. The
model carries the leakage of the pairs' junctions instead (Design notes, Leakage
compensation in the held-VDS core). The item stands open in `signoff/pending`.

## Noise

ngspice's devices are silent in transient and it has no periodic noise analysis, so the
sampled noise is an estimate from .noise. The noise bench integrates the density on the
ADC's sample capacitor from 1 kHz, the conversion rate, to 10 GHz, with the load's own
kT/C, and converts it to C with the slope of its own DC sweep. The model adds the same
figure, from its own run of that deck, to each trimmed reading.

## Curves

![VPTAT over temperature at the three corners](figures/vptat.png)

![Trimmed error over temperature, 30 mismatch samples](figures/trim_error.png)

![Two conversions at typ](figures/cycle_typ.png)
