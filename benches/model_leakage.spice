* model_leakage: junction leakage of a pair finger over temperature

* One finger of the core's pair devices with drain and source at a typical V node and the
* gate off, so only the two junctions to the substrate conduct. Leakage comes from the
* nominal devices in every run, mismatch samples included.
VNODE NODE 0 0.2
VGATE GATE 0 0
XFINGER NODE GATE NODE 0 sg13_lv_nmos w=3.6u l=2u ng=1 mm_ok=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(VNODE)
dc temp -40 150 5
let leakage = -i(VNODE)
wrdata model_leakage.txt leakage
.endc
.end
