* buffer loop gain at unity gain into the ADC load, Tian's method

.include adc_load.spice

.param vin=0.3 ibias=0.5u

Vdd VDDA 0 {vdd}

* bias mirror input
XMbias PBIAS PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 ; the channel's 2u/12u copy unit, diode
Ibias PBIAS 0 {ibias}

* controls and input
Vpd PD_SRC 0 0
Rpd PD_SRC PD 1k
Vpdb PDB_SRC 0 {vdd}
Rpdb PDB_SRC PDB 1k
Vin INP_SRC 0 {vin}
Rin INP_SRC INP 10k
Cin INP 0 200f

XDUT VDDA 0 PD PDB PBIAS INP INN OUT buffer

* loop break between OUT and INN
Vprobe INN OUT dc 0 ac 1
Iprobe 0 OUT dc 0 ac 0

* ADC load, switch on
Vsample SAMPLE_SRC 0 {vdd}
Rsample SAMPLE_SRC SAMPLE 1k
Vreset RESET_SRC 0 0
Rreset RESET_SRC RESET 1k
XLOAD 0 OUT SAMPLE RESET CAP adc_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection, then current injection
ac dec 40 10 1g
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 10 1g

* loop gain from both injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(OUT) / ac1.v(INN)
let iy = -ac2.Vprobe#branch
let ix = 1 - iy
let ti = ix / iy
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_gain.txt loop_re loop_im
.endc

.end
