* model_sweep: the channel's output from -40 to 150 C, the transistor curve the model is compared with

.include channel_awake.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
dc temp -40 150 5
let vout = v(vout)
wrdata model_sweep.txt vout
.endc
.end
