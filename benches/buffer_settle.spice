* buffer wake-up, sample-capacitor kick, supply currents and headroom

.include adc_load.spice

.param vin=0.3 ibias=0.5u
.param t_wake=10u t_reset=30u t_sample=31u t_end=45u edge=2n

Vdd VDDA 0 {vdd}
Vdd_bias VDD_BIAS 0 {vdd}

* bias, pulled to the supply in power-down
XMbias PBIAS PBIAS VDD_BIAS VDD_BIAS sg13_lv_pmos w=2u l=4u ng=1 ; unit PMOS, diode
Ibias PBIAS 0 dc {ibias} pwl(0 0 {t_wake} 0 {t_wake+edge} {ibias})
XMpull PBIAS PDB VDD_BIAS VDD_BIAS sg13_lv_pmos w=1u l=0.13u ng=1

* controls and input
Vpd PD_SRC 0 dc 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+edge} 0)
Rpd PD_SRC PD 1k
Vpdb PDB_SRC 0 dc {vdd} pwl(0 0 {t_wake} 0 {t_wake+edge} {vdd})
Rpdb PDB_SRC PDB 1k
Vin INP_SRC 0 {vin}
Rin INP_SRC INP 10k
Cin INP 0 200f

XDUT VDDA 0 PD PDB PBIAS INP OUT OUT buffer

* ADC load, emptied and then switched in
Vreset RESET_SRC 0 dc {vdd} pwl(0 {vdd} {t_reset} {vdd} {t_reset+edge} 0)
Rreset RESET_SRC RESET 1k
Vsample SAMPLE_SRC 0 pwl(0 0 {t_sample} 0 {t_sample+edge} {vdd})
Rsample SAMPLE_SRC SAMPLE 1k
XLOAD 0 OUT SAMPLE RESET CAP adc_load

.control
set num_threads=1

* headroom at the top of the input range, active (DC values)
alter Vin dc = 0.42
op
let tail_vsd_mv = (v(VDDA) - v(XDUT.TAIL)) * 1000
let pair_vsd_mv = (v(XDUT.TAIL) - v(XDUT.FIRST)) * 1000
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_vsd_mv = $&pair_vsd_mv"

* offset plus gain error over the input range
dc Vin 0.2 0.42 0.005
let error = abs(v(OUT) - v(INP))
let error_uv = vecmax(error) * 1e6
echo "error_uv = $&error_uv"
destroy all
alter Vin dc = 0.3

save v(OUT) v(CAP) i(Vdd)
tran 2n 45u 0 2n

let supply = -i(Vdd)
meas tran sleep_a avg supply from=8u to=10u
meas tran active_a avg supply from=27u to=30u
meas tran out_wake find v(OUT) at=30u
meas tran out_final find v(OUT) at=45u

let wake_error = abs(v(OUT) - out_wake)
let kick_error = abs(v(OUT) - out_final)
meas tran t_wake_done when wake_error=1e-4 fall=last from=10u to=30u
meas tran t_kick_done when kick_error=1e-4 fall=last from=31u to=45u

let sleep_na = abs(sleep_a) * 1e9
let active_ua = abs(active_a) * 1e6
let wake_us = (t_wake_done - 10u) * 1e6
let kick_us = (t_kick_done - 31u) * 1e6
echo "sleep_na = $&sleep_na"
echo "active_ua = $&active_ua"
echo "wake_us = $&wake_us"
echo "kick_us = $&kick_us"
.endc

.end
