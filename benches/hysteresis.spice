* hysteresis: three conversions each way around VTH, flag held by a kit flip-flop

* At the default chgtol (1e-14 C) the flip-flop's slave latch flipped between clock
* edges and some runs stopped on a too small timestep, so we tighten it.
.option chgtol=1e-16

.param vth=0.3
.param step_up=1.5m step_in=0.5m set_level=10m

Vsupply vdd 0 {vdd}

* bias stand-in, pulled to the supply in power-down like the bias block
XMbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1
Ibias pbias 0 0.5u
XMbias_off pbias pdb vdd vdd sg13_lv_pmos w=1u l=1u ng=1
Cbias pbias 0 50f

* Seven conversions, 8 us apart: PD falls at 2 + 8k us, the flag is latched 4 us later
* and PD rises at 5 us. The fourth conversion only sets the flag for the falling sequence.
Vpd_src pd_src 0 pwl(0 {vdd}
+ 2u {vdd} 2.01u 0 7u 0 7.01u {vdd}
+ 10u {vdd} 10.01u 0 15u 0 15.01u {vdd}
+ 18u {vdd} 18.01u 0 23u 0 23.01u {vdd}
+ 26u {vdd} 26.01u 0 31u 0 31.01u {vdd}
+ 34u {vdd} 34.01u 0 39u 0 39.01u {vdd}
+ 42u {vdd} 42.01u 0 47u 0 47.01u {vdd}
+ 50u {vdd} 50.01u 0 55u 0 55.01u {vdd})
Rpd pd_src pd_in 1k
Xpd_n pd_n pd_in vdd 0 sg13g2_inv_1
Xpd pd pd_n vdd 0 sg13g2_inv_1
Xpdb pdb pd vdd 0 sg13g2_inv_1

Vclk_src clk_src 0 pulse(0 {vdd} 6u 10n 10n 0.5u 8u)
Rclk clk_src clk 1k
Vrst_src rst_src 0 pwl(0 0 1u 0 1.01u {vdd})
Rrst rst_src rst_n 1k

* threshold and stepped input, each stepped 1 us before its conversion
Vth_src th_src 0 {vth}
Rth th_src inn 10k
Vinp_src inp_src 0 pwl(0 {vth+step_up}
+ 9u {vth+step_up} 9.01u {vth+step_in}
+ 17u {vth+step_in} 17.01u {vth-step_up}
+ 25u {vth-step_up} 25.01u {vth+set_level}
+ 33u {vth+set_level} 33.01u {vth-step_up}
+ 41u {vth-step_up} 41.01u {vth-step_in}
+ 49u {vth-step_in} 49.01u {vth+step_up})
Rinp inp_src inp 100k

Xdut vdd 0 pd pdb pbias inp inn flag out comparator
Xlatch flag flag_n clk out rst_n vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 58u
linearize v(flag)
set levels = ( )
foreach instant 6.3u 14.3u 22.3u 30.3u 38.3u 46.3u 54.3u
  let index = floor(($instant - time[0]) / (time[1] - time[0]) + 0.5)
  let sample = v(flag)[index]
  set levels = ( $levels $&sample )
end
setplot new
compose decision values 1 2 3 4 5 6 7
compose flag values $levels
setscale decision
wrdata flags.txt flag
.endc
.end
