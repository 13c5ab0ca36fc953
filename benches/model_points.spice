* model_points: the channel's output at the model's two temperatures

* A straight line through -12 and 122 C fits a bowed curve over -40 to 150 C best.
.include channel_awake.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
dc temp -12 122 134
let vout = v(vout)
wrdata model_points.txt vout
.endc
.end
